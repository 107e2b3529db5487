/* stand-in for the kit's Liberty in tests/wavebench.test: the tt_025C_1v80 header, and pins and functions only */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        voltage : 1.8;
        temperature : 25;
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VNB", 0);
    cell ("sky130_fd_sc_hd__clkinv_1") {
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_4") {
        pin ("A") {
            direction : input;
        }
        pin ("B") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "(!A) | (!B)";
        }
    }
    cell ("sky130_fd_sc_hd__a222oi_1") {
        pin ("A1") {
            direction : input;
        }
        pin ("A2") {
            direction : input;
        }
        pin ("B1") {
            direction : input;
        }
        pin ("B2") {
            direction : input;
        }
        pin ("C1") {
            direction : input;
        }
        pin ("C2") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            function : "(!A1&!B1&!C1) | (!A1&!B1&!C2) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A1&!B2&!C2) | (!A2&!B1&!C2) | (!A2&!B2&!C1) | (!A2&!B2&!C2)";
        }
    }
}
