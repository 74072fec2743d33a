// mocshuntsar model records
`timescale 1ns / 1ps
module model_tb;
    logic clk = 1'b0, pd = 1'b1;
    logic smp_t, smp_b, latch, drdy, cmp;
    logic [9:0] bp, bn, dout;
    real vin = 0.0, vref = 0.0537;

    sar_ctrl ctrl (.*);
    sar_analog adc (.*);

    always #500 clk = ~clk;            // 1 MHz

    // Parameters from the block runs
    // Every value comes in as a plusarg from the model bench's driver; a missing one stops the run.
    real vref_t [3], r_t [3];          // at -40, 27 and 85 C
    real temp_t [3] = '{-40.0, 27.0, 85.0};
    real dt_shunt = 0.0;               // shunt less core temperature, C
    string out_dir;

    function automatic real arg_real(input string name);
        real v;
        if (!$value$plusargs({name, "=%f"}, v)) $fatal(1, "model: no +%s", name);
        return v;
    endfunction

    // Shunt resistance at the shunt's own temperature
    // R0 and the TCR from the fixture's three readings: a line through those at -40 and 85 C.
    function automatic real r_shunt(input real t_core);
        real slope = (r_t[2] - r_t[0]) / (temp_t[2] - temp_t[0]);
        return r_t[1] + slope * (t_core + dt_shunt - temp_t[1]);
    endfunction

    // Convert once
    // The input is moved right after DRDY rises, in the tracking cycle, 1 us before SMP_T samples
    // it; the code and its reading are taken at the next DRDY.
    logic [9:0] code;
    real read_lsb;
    task automatic convert(input real v);
        vin = v;
        @(posedge drdy);
        #1;
        code = dout;
        read_lsb = adc.reading({dout[9:1], 1'b1});
    endtask

    // Start the logic
    task automatic start();
        pd = 1'b1;
        repeat (3) @(posedge clk);
        #137 pd = 1'b0;
        @(posedge drdy);               // the first conversion ran on the old input
    endtask

    integer f;
    int n_sine, cycles, n_ramp_per_lsb, rows;
    real amp_lsb, x, current, offset_lsb;
    string records;
    bit ramp_only;
    initial begin
        // +records=ramp runs the ramp alone, which needs VREF at 27 C only
        if (!$value$plusargs("records=%s", records)) records = "all";
        ramp_only = records == "ramp";
        foreach (temp_t[i]) begin
            if (ramp_only && i != 1) continue;
            vref_t[i] = arg_real($sformatf("vref%0d", i));
            if (!ramp_only) r_t[i] = arg_real($sformatf("rsh%0d", i));
        end
        for (int k = 0; k < 10; k++) adc.c_bit[k] = arg_real($sformatf("c%0d", k));
        adc.c_side  = arg_real("c_side");
        adc.c_tot   = arg_real("c_tot");
        adc.sig_ktc = arg_real("sig_ktc");
        adc.sig_cmp = arg_real("sig_cmp");
        adc.sig_ref = arg_real("sig_ref");
        if (!ramp_only) begin
            n_sine  = int'(arg_real("n_sine"));
            cycles  = int'(arg_real("cycles"));
        end
        n_ramp_per_lsb = int'(arg_real("ramp_per_lsb"));
        if (!$value$plusargs("out=%s", out_dir)) $fatal(1, "model: no +out");
        adc.seed(64'(int'(arg_real("seed"))));
        start();

        // Take the transistors' offset
        // The model's own zero (about half an LSB: the dummy unit) is moved to the offset that the
        // transistor drift run read at 27 C, when the driver gives it.
        if ($value$plusargs("offset_lsb=%f", offset_lsb)) begin
            vref = vref_t[1];
            convert(0.0);
            adc.v_offset = (512.0 + offset_lsb - read_lsb) * vref / 512.0;
            $display("model: offset %0.3f LSB from the transistors, %0.2f uV at the input", offset_lsb, adc.v_offset * 1e6);
        end

        if (!ramp_only) begin
            // Record the drift conversions, noise off
            // -4, 0 and +4 A at each temperature, then the gain at 27 C with the shunt 1 C warmer than
            // the core (CR-8).
            $display("model: drift conversions, noise off");
            adc.noise_on = 1'b0;
            f = $fopen({out_dir, "/model_drift.rec"}, "w");
            $fdisplay(f, "# model drift record: rec temp_C dt_shunt_C current_A code reading_LSB");
            rows = 0;
            for (int d = 0; d < 2; d++) begin
                dt_shunt = real'(d);
                foreach (temp_t[i]) begin
                    if (d == 1 && i != 1) continue;
                    vref = vref_t[i];
                    for (int j = -1; j <= 1; j++) begin
                        current = 4.0 * real'(j);
                        convert(current * r_shunt(temp_t[i]));
                        $fdisplay(f, "rec %0.0f %0.0f %0.0f %0d %0.6f", temp_t[i], dt_shunt, current, code, read_lsb);
                        rows++;
                    end
                end
            end
            $fdisplay(f, "end %0d", rows);
            $fclose(f);
            dt_shunt = 0.0;

            // Record a coherent tone at 27 C, noise on
            // -1 dBFS: 512 * 10^(-1/20) LSB of amplitude about mid-scale.
            $display("model: %0d conversions of a -1 dBFS tone, %0d cycles, noise on", n_sine, cycles);
            adc.noise_on = 1'b1;
            vref = vref_t[1];
            amp_lsb = 512.0 * (10.0 ** (-1.0 / 20.0));
            f = $fopen({out_dir, "/sine.rec"}, "w");
            $fdisplay(f, "# model sine record at 27 C: tone cycles points; rec input_LSB code");
            $fdisplay(f, "tone %0d %0d", cycles, n_sine);
            for (int n = 0; n < n_sine; n++) begin
                x = 512.0 + amp_lsb * $sin(6.283185307179586 * real'(cycles) * real'(n) / real'(n_sine));
                convert((x - 512.0) * vref / 512.0);
                $fdisplay(f, "rec %0.6f %0d", x, code);
            end
            $fdisplay(f, "end %0d", n_sine + 1);
            $fclose(f);
        end

        // Record a slow ramp at 27 C, noise on
        // From half an LSB below code 0 to half an LSB above code 1023, evenly in steps.
        $display("model: ramp, %0d conversions an LSB, noise on", n_ramp_per_lsb);
        adc.noise_on = 1'b1;
        vref = vref_t[1];
        f = $fopen({out_dir, "/ramp.rec"}, "w");
        $fdisplay(f, "# model ramp record at 27 C: rec input_LSB code");
        for (int n = 0; n < 1025 * n_ramp_per_lsb; n++) begin
            x = -0.5 + (real'(n) + 0.5) / real'(n_ramp_per_lsb);
            convert((x - 512.0) * vref / 512.0);
            $fdisplay(f, "rec %0.6f %0d", x, code);
        end
        $fdisplay(f, "end %0d", 1025 * n_ramp_per_lsb);
        $fclose(f);
        $display("model: done");
        $finish;
    end
endmodule
