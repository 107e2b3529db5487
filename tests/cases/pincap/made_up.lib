library ("case_pincap") {
    delay_model : "table_lookup";
    time_unit : "1ps";
    capacitive_load_unit(1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_derate_from_library : 1.0;
    slew_lower_threshold_pct_fall : 30.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_upper_threshold_pct_rise : 80.0;
    cell ("sky130_fd_sc_hd__clkinv_1") {
        area : 3.75;
        pin ("A") {
            direction : input;
            capacitance : 0.003100;
            rise_capacitance : 0.003250;
            fall_capacitance : 0.002950;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_4") {
        area : 12.5;
        pin ("A") {
            direction : input;
            capacitance : 0.008975;
            rise_capacitance : 0.009150;
            fall_capacitance : 0.008800;
        }
        pin ("B") {
            direction : input;
            capacitance : 0.009175;
            rise_capacitance : 0.009550;
            fall_capacitance : 0.008800;
        }
        pin ("Y") {
            direction : output;
            function : "(!A) | (!B)";
        }
    }
}
