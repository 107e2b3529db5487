library ("case_no_fall") {
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, ff);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    cell ("sky130_fd_sc_hd__clkinv_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 3.5;
            rise_capacitance : 3.25;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
        }
    }
}
