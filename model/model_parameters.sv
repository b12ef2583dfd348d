// Model parameters

`timescale 1ns / 1ps

package model_parameters;

    localparam int MaxPoints = 64;
    localparam real Vmid = 1.5;

    // Tables share one store, each MaxPoints long. A table has a rising x column and a y column.
    localparam int RonTable = 0;
    localparam int OffsetTable = 1;
    localparam int LateTable = 2;
    localparam int CommonAxis = 3;
    localparam int SlopeAxis = 4;
    localparam int TableCount = 5;

    string corner_name = "";
    real   tap_table [0:39];
    bit    tap_seen [0:7];

    real   table_x [0:TableCount*MaxPoints-1];
    real   table_y [0:TableCount*MaxPoints-1];
    int    table_size [0:TableCount-1];

    int    residual_count = 0;
    real   residual_common [0:MaxPoints-1];
    real   residual_slope [0:MaxPoints-1];
    real   residual_ns [0:MaxPoints-1];
    real   residual_grid [0:MaxPoints*MaxPoints-1];

    bit    driver_seen = 0;
    real   driver_on_ns;
    real   driver_off_ns;

    bit    comparator_seen = 0;
    real   comparator_lead_ns;
    real   comparator_lag_ns;

    bit    strongarm_seen = 0;
    real   strongarm_offset_mv;
    int    strongarm_low_below;
    int    strongarm_low_above;
    real   strongarm_delay_ns;

    // Stop the run on a bad parameter file
    task automatic reject(string path, int line_number, string message);
        $fatal(1, "%s:%0d: %s", path, line_number, message);
    endtask

    function automatic real clamp(real x, real low, real high);
        return x < low ? low : (x > high ? high : x);
    endfunction

    // Find the interval of a table that holds x, the end intervals reaching out
    function automatic int bracket(int sheet, real x);
        int index;
        for (index = 1; index < table_size[sheet] - 1; index++) begin
            if (x < table_x[sheet*MaxPoints + index]) return index - 1;
        end
        return table_size[sheet] - 2;
    endfunction

    // Interpolate a table linearly, held flat beyond its ends
    function automatic real lookup(int sheet, real x);
        int  index;
        real xa;
        real xb;
        real ya;
        real yb;
        x = clamp(x, table_x[sheet*MaxPoints], table_x[sheet*MaxPoints + table_size[sheet] - 1]);
        index = sheet*MaxPoints + bracket(sheet, x);
        xa = table_x[index];
        xb = table_x[index + 1];
        ya = table_y[index];
        yb = table_y[index + 1];
        return ya + (yb - ya) * (x - xa) / (xb - xa);
    endfunction

    // Look up the rail switch's on-resistance at an absolute rail voltage
    function automatic real ron_ohm(real rail_volts);
        return lookup(RonTable, rail_volts);
    endfunction

    // Look up the rail comparator's offset and lateness at a common mode
    function automatic real rail_offset(real common_volts);
        return lookup(OffsetTable, common_volts);
    endfunction

    function automatic real rail_late(real common_volts);
        return lookup(LateTable, common_volts);
    endfunction

    // Look up the coil comparator's lateness against common mode and slope
    function automatic real coil_residual(real common_volts, real slope_v_per_us);
        int  i;
        int  j;
        int  slopes;
        real x;
        real y;
        real xa;
        real xb;
        real ya;
        real yb;
        real low_edge;
        real high_edge;
        slopes = table_size[SlopeAxis];
        x = clamp(common_volts, table_x[CommonAxis*MaxPoints], table_x[CommonAxis*MaxPoints + table_size[CommonAxis] - 1]);
        y = clamp(slope_v_per_us, table_x[SlopeAxis*MaxPoints], table_x[SlopeAxis*MaxPoints + slopes - 1]);
        i = bracket(CommonAxis, x);
        j = bracket(SlopeAxis, y);
        xa = table_x[CommonAxis*MaxPoints + i];
        xb = table_x[CommonAxis*MaxPoints + i + 1];
        ya = table_x[SlopeAxis*MaxPoints + j];
        yb = table_x[SlopeAxis*MaxPoints + j + 1];
        low_edge = residual_grid[i*MaxPoints + j]
                 + (residual_grid[i*MaxPoints + j + 1] - residual_grid[i*MaxPoints + j]) * (y - ya) / (yb - ya);
        high_edge = residual_grid[(i+1)*MaxPoints + j]
                  + (residual_grid[(i+1)*MaxPoints + j + 1] - residual_grid[(i+1)*MaxPoints + j]) * (y - ya) / (yb - ya);
        return low_edge + (high_edge - low_edge) * (x - xa) / (xb - xa);
    endfunction

    function automatic real tap_volts(int code, int rail);
        return tap_table[code*5 + rail - 1];
    endfunction

    // Append a point to a table
    task automatic append(string path, int line_number, int sheet, real x, real y);
        if (table_size[sheet] == MaxPoints) reject(path, line_number, "too many records of one kind");
        table_x[sheet*MaxPoints + table_size[sheet]] = x;
        table_y[sheet*MaxPoints + table_size[sheet]] = y;
        table_size[sheet]++;
    endtask

    // Add a value to a sorted axis once
    task automatic add_to_axis(int sheet, real value);
        int index;
        int place;
        for (index = 0; index < table_size[sheet]; index++) begin
            if (table_x[sheet*MaxPoints + index] == value) return;
        end
        place = table_size[sheet];
        while (place > 0 && table_x[sheet*MaxPoints + place - 1] > value) begin
            table_x[sheet*MaxPoints + place] = table_x[sheet*MaxPoints + place - 1];
            place--;
        end
        table_x[sheet*MaxPoints + place] = value;
        table_size[sheet]++;
    endtask

    function automatic int axis_index(int sheet, real value);
        int index;
        for (index = 0; index < table_size[sheet]; index++) begin
            if (table_x[sheet*MaxPoints + index] == value) return index;
        end
        return -1;
    endfunction

    // Check that a table's x column rises
    task automatic require_rising(string path, string record, int sheet);
        int index;
        if (table_size[sheet] < 2) reject(path, 0, $sformatf("fewer than two %s records", record));
        for (index = 1; index < table_size[sheet]; index++) begin
            if (table_x[sheet*MaxPoints + index] <= table_x[sheet*MaxPoints + index - 1])
                reject(path, 0, $sformatf("%s records do not rise", record));
        end
    endtask

    // Read a parameter file and check it is whole
    task automatic load_parameters(string path);
        int    file;
        int    line_number;
        int    fields;
        string line;
        string key;
        string rest;
        string extra;
        int    code;
        int    i;
        int    j;
        real   v [0:5];
        bit    filled [0:MaxPoints*MaxPoints-1];

        file = $fopen(path, "r");
        if (file == 0) reject(path, 0, "cannot open the parameter file");
        for (code = 0; code < 8; code++) tap_seen[code] = 0;
        for (i = 0; i < TableCount; i++) table_size[i] = 0;
        line_number = 0;

        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            line_number++;
            key = "";
            extra = "";
            if ($sscanf(line, "%s", key) != 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;

            // Decode one record
            if (key == "corner") begin
                if ($sscanf(line, "%s %s %s", key, corner_name, extra) != 2)
                    reject(path, line_number, "corner needs one name");
            end else if (key == "tap") begin
                fields = $sscanf(line, "%s %d %f %f %f %f %f %s", key, code, v[0], v[1], v[2], v[3], v[4], extra);
                if (fields != 7) reject(path, line_number, "tap needs a code and five voltages");
                if (code < 0 || code > 7 || tap_seen[code]) reject(path, line_number, "tap code out of range or repeated");
                for (i = 0; i < 5; i++) tap_table[code*5 + i] = v[i];
                tap_seen[code] = 1;
            end else if (key == "ron") begin
                if ($sscanf(line, "%s %f %f %s", key, v[0], v[1], extra) != 3 || v[1] <= 0.0)
                    reject(path, line_number, "ron needs a rail voltage and a positive resistance");
                append(path, line_number, RonTable, v[0], v[1]);
            end else if (key == "coil_residual") begin
                if ($sscanf(line, "%s %f %f %f %s", key, v[0], v[1], v[2], extra) != 4)
                    reject(path, line_number, "coil_residual needs a common mode, a slope and a time");
                if (residual_count == MaxPoints) reject(path, line_number, "too many coil_residual records");
                residual_common[residual_count] = v[0];
                residual_slope[residual_count] = v[1];
                residual_ns[residual_count] = v[2];
                residual_count++;
            end else if (key == "rail_trip") begin
                if ($sscanf(line, "%s %f %f %f %s", key, v[0], v[1], v[2], extra) != 4)
                    reject(path, line_number, "rail_trip needs a common mode, an offset and a lateness");
                append(path, line_number, OffsetTable, v[0], v[1]);
                append(path, line_number, LateTable, v[0], v[2]);
            end else if (key == "driver") begin
                if ($sscanf(line, "%s %f %f %s", key, driver_on_ns, driver_off_ns, extra) != 3 || driver_seen)
                    reject(path, line_number, "driver needs two delays, once");
                driver_seen = 1;
            end else if (key == "comparator") begin
                if ($sscanf(line, "%s %f %f %s", key, comparator_lead_ns, comparator_lag_ns, extra) != 3
                    || comparator_seen || comparator_lead_ns <= 0.0 || comparator_lag_ns < 0.0)
                    reject(path, line_number, "comparator needs a positive lead and a lag, once");
                comparator_seen = 1;
            end else if (key == "strongarm") begin
                if ($sscanf(line, "%s %f %d %d %f %s", key, strongarm_offset_mv, strongarm_low_below,
                        strongarm_low_above, strongarm_delay_ns, extra) != 5 || strongarm_seen)
                    reject(path, line_number, "strongarm needs an offset, two levels and a delay, once");
                if (strongarm_low_below > 1 || strongarm_low_below < 0 || strongarm_low_above > 1 || strongarm_low_above < 0)
                    reject(path, line_number, "strongarm levels must be 0 or 1");
                strongarm_seen = 1;
            end else begin
                reject(path, line_number, $sformatf("unknown record %s", key));
            end
        end
        $fclose(file);

        // Require every record
        if (corner_name == "") reject(path, 0, "no corner record");
        for (code = 0; code < 8; code++) begin
            if (!tap_seen[code]) reject(path, 0, $sformatf("no tap record for code %0d", code));
        end
        require_rising(path, "ron", RonTable);
        require_rising(path, "rail_trip", OffsetTable);
        if (!driver_seen) reject(path, 0, "no driver record");
        if (!strongarm_seen) reject(path, 0, "no strongarm record");
        if (!comparator_seen) reject(path, 0, "no comparator record");
        if (driver_on_ns < 0.0 || driver_off_ns < 0.0 || strongarm_delay_ns < 0.0)
            reject(path, 0, "negative block delay");

        // Build the coil comparator's grid and require it full
        for (i = 0; i < residual_count; i++) begin
            add_to_axis(CommonAxis, residual_common[i]);
            add_to_axis(SlopeAxis, residual_slope[i]);
        end
        if (table_size[CommonAxis] < 2 || table_size[SlopeAxis] < 2)
            reject(path, 0, "coil_residual needs at least two common modes and two slopes");
        for (i = 0; i < MaxPoints*MaxPoints; i++) filled[i] = 0;
        for (i = 0; i < residual_count; i++) begin
            j = axis_index(CommonAxis, residual_common[i]) * MaxPoints + axis_index(SlopeAxis, residual_slope[i]);
            if (filled[j]) reject(path, 0, "coil_residual point repeated");
            residual_grid[j] = residual_ns[i];
            filled[j] = 1;
        end
        if (residual_count != table_size[CommonAxis] * table_size[SlopeAxis]) reject(path, 0, "coil_residual grid has holes");
    endtask

endpackage
