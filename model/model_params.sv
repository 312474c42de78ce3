// Block parameters of the real-number model, read from the file that the model bench writes
`timescale 1ns / 1ps

package model_params;

    // One "name value" pair a line. A missing file, a line that is not a pair or a missing name stops the run,
    // so a model never runs on a default.
    function automatic real param(input string name);
        string path, key, line, rest;
        real value;
        integer fd, count;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "no +params=FILE given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "parameter file %s cannot be read", path);
        while (!$feof(fd)) begin
            count = $fgets(line, fd);
            if (count > 0 && line != "\n") begin
                count = $sscanf(line, "%s %f %s", key, value, rest);
                if (count != 2)
                    $fatal(1, "unreadable line in %s: %s", path, line);
                if (key == name) begin
                    $fclose(fd);
                    return value;
                end
            end
        end
        $fclose(fd);
        $fatal(1, "parameter %s missing from %s", name, path);
        return 0.0;
    endfunction

endpackage
