/* stand-in for the kit's Liberty in tests/stagebench.test: the tt_025C_1v80 header, the input pin
   capacitance and a load axis of each cell */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("sky130_fd_sc_hd__clkinv_1") {
        slew_upper_threshold_pct_rise : 70;
        pin ("A") {
            capacitance : 0.0020000000;
        }
        pin ("Y") {
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_4") {
        pin ("A") {
            capacitance : 0.0040000000;
        }
        pin ("Y") {
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.0005, 0.004, 0.016, 0.06, 0.5");
                }
            }
        }
    }
}
