* model caps: every capacitor of the three stages' arrays, from the top plates' AC current into each bottom plate
.param vdd=1.2

* top plates driven at 1 V AC around vrefn, every bottom plate held by its own source, so each source's current
* is its own capacitor's alone
* stage 1
vt1p top1p 0 dc 0.35 ac 1
vb1ph1 b1ph1 0 dc 0.35
vb1ph2 b1ph2 0 dc 0.35
vb1ph3 b1ph3 0 dc 0.35
vb1ph4 b1ph4 0 dc 0.35
vb1ph5 b1ph5 0 dc 0.35
vb1ph6 b1ph6 0 dc 0.35
vb1pf b1pf 0 dc 0.35
vb1poff b1poff 0 dc 0.35
vt1n top1n 0 dc 0.35 ac 1
vb1nh1 b1nh1 0 dc 0.35
vb1nh2 b1nh2 0 dc 0.35
vb1nh3 b1nh3 0 dc 0.35
vb1nh4 b1nh4 0 dc 0.35
vb1nh5 b1nh5 0 dc 0.35
vb1nh6 b1nh6 0 dc 0.35
vb1nf b1nf 0 dc 0.35
vb1noff b1noff 0 dc 0.35
xcap1 0 top1p b1ph1 b1ph2 b1ph3 b1ph4 b1ph5 b1ph6 b1pf b1poff top1n b1nh1 b1nh2 b1nh3 b1nh4 b1nh5 b1nh6 b1nf b1noff capdac

* stage 2
vt2p top2p 0 dc 0.35 ac 1
vb2ph1 b2ph1 0 dc 0.35
vb2ph2 b2ph2 0 dc 0.35
vb2ph3 b2ph3 0 dc 0.35
vb2ph4 b2ph4 0 dc 0.35
vb2ph5 b2ph5 0 dc 0.35
vb2ph6 b2ph6 0 dc 0.35
vb2pf b2pf 0 dc 0.35
vb2poff b2poff 0 dc 0.35
vt2n top2n 0 dc 0.35 ac 1
vb2nh1 b2nh1 0 dc 0.35
vb2nh2 b2nh2 0 dc 0.35
vb2nh3 b2nh3 0 dc 0.35
vb2nh4 b2nh4 0 dc 0.35
vb2nh5 b2nh5 0 dc 0.35
vb2nh6 b2nh6 0 dc 0.35
vb2nf b2nf 0 dc 0.35
vb2noff b2noff 0 dc 0.35
xcap2 0 top2p b2ph1 b2ph2 b2ph3 b2ph4 b2ph5 b2ph6 b2pf b2poff top2n b2nh1 b2nh2 b2nh3 b2nh4 b2nh5 b2nh6 b2nf b2noff capdac

* stage 3
vt3p top3p 0 dc 0.35 ac 1
vb3ph1 b3ph1 0 dc 0.35
vb3ph2 b3ph2 0 dc 0.35
vb3ph3 b3ph3 0 dc 0.35
vb3ph4 b3ph4 0 dc 0.35
vb3ph5 b3ph5 0 dc 0.35
vb3ph6 b3ph6 0 dc 0.35
vb3pf b3pf 0 dc 0.35
vb3poff b3poff 0 dc 0.35
vt3n top3n 0 dc 0.35 ac 1
vb3nh1 b3nh1 0 dc 0.35
vb3nh2 b3nh2 0 dc 0.35
vb3nh3 b3nh3 0 dc 0.35
vb3nh4 b3nh4 0 dc 0.35
vb3nh5 b3nh5 0 dc 0.35
vb3nh6 b3nh6 0 dc 0.35
vb3nf b3nf 0 dc 0.35
vb3noff b3noff 0 dc 0.35
xcap3 0 top3p b3ph1 b3ph2 b3ph3 b3ph4 b3ph5 b3ph6 b3pf b3poff top3n b3nh1 b3nh2 b3nh3 b3nh4 b3nh5 b3nh6 b3nf b3noff capdac

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let c1p_h1 = abs(imag(i(vb1ph1)))/omega
let c1p_h2 = abs(imag(i(vb1ph2)))/omega
let c1p_h3 = abs(imag(i(vb1ph3)))/omega
let c1p_h4 = abs(imag(i(vb1ph4)))/omega
let c1p_h5 = abs(imag(i(vb1ph5)))/omega
let c1p_h6 = abs(imag(i(vb1ph6)))/omega
let c1p_f = abs(imag(i(vb1pf)))/omega
let c1p_off = abs(imag(i(vb1poff)))/omega
let c1n_h1 = abs(imag(i(vb1nh1)))/omega
let c1n_h2 = abs(imag(i(vb1nh2)))/omega
let c1n_h3 = abs(imag(i(vb1nh3)))/omega
let c1n_h4 = abs(imag(i(vb1nh4)))/omega
let c1n_h5 = abs(imag(i(vb1nh5)))/omega
let c1n_h6 = abs(imag(i(vb1nh6)))/omega
let c1n_f = abs(imag(i(vb1nf)))/omega
let c1n_off = abs(imag(i(vb1noff)))/omega
let c2p_h1 = abs(imag(i(vb2ph1)))/omega
let c2p_h2 = abs(imag(i(vb2ph2)))/omega
let c2p_h3 = abs(imag(i(vb2ph3)))/omega
let c2p_h4 = abs(imag(i(vb2ph4)))/omega
let c2p_h5 = abs(imag(i(vb2ph5)))/omega
let c2p_h6 = abs(imag(i(vb2ph6)))/omega
let c2p_f = abs(imag(i(vb2pf)))/omega
let c2p_off = abs(imag(i(vb2poff)))/omega
let c2n_h1 = abs(imag(i(vb2nh1)))/omega
let c2n_h2 = abs(imag(i(vb2nh2)))/omega
let c2n_h3 = abs(imag(i(vb2nh3)))/omega
let c2n_h4 = abs(imag(i(vb2nh4)))/omega
let c2n_h5 = abs(imag(i(vb2nh5)))/omega
let c2n_h6 = abs(imag(i(vb2nh6)))/omega
let c2n_f = abs(imag(i(vb2nf)))/omega
let c2n_off = abs(imag(i(vb2noff)))/omega
let c3p_h1 = abs(imag(i(vb3ph1)))/omega
let c3p_h2 = abs(imag(i(vb3ph2)))/omega
let c3p_h3 = abs(imag(i(vb3ph3)))/omega
let c3p_h4 = abs(imag(i(vb3ph4)))/omega
let c3p_h5 = abs(imag(i(vb3ph5)))/omega
let c3p_h6 = abs(imag(i(vb3ph6)))/omega
let c3p_f = abs(imag(i(vb3pf)))/omega
let c3p_off = abs(imag(i(vb3poff)))/omega
let c3n_h1 = abs(imag(i(vb3nh1)))/omega
let c3n_h2 = abs(imag(i(vb3nh2)))/omega
let c3n_h3 = abs(imag(i(vb3nh3)))/omega
let c3n_h4 = abs(imag(i(vb3nh4)))/omega
let c3n_h5 = abs(imag(i(vb3nh5)))/omega
let c3n_h6 = abs(imag(i(vb3nh6)))/omega
let c3n_f = abs(imag(i(vb3nf)))/omega
let c3n_off = abs(imag(i(vb3noff)))/omega
print c1p_h1
print c1p_h2
print c1p_h3
print c1p_h4
print c1p_h5
print c1p_h6
print c1p_f
print c1p_off
print c1n_h1
print c1n_h2
print c1n_h3
print c1n_h4
print c1n_h5
print c1n_h6
print c1n_f
print c1n_off
print c2p_h1
print c2p_h2
print c2p_h3
print c2p_h4
print c2p_h5
print c2p_h6
print c2p_f
print c2p_off
print c2n_h1
print c2n_h2
print c2n_h3
print c2n_h4
print c2n_h5
print c2n_h6
print c2n_f
print c2n_off
print c3p_h1
print c3p_h2
print c3p_h3
print c3p_h4
print c3p_h5
print c3p_h6
print c3p_f
print c3p_off
print c3n_h1
print c3n_h2
print c3n_h3
print c3n_h4
print c3n_h5
print c3n_h6
print c3n_f
print c3n_off
quit
.endc
.end
