/* stand-in for a cell's Liberty under lib/ in tests/stagebench.test: the input
   slew axes of the ring arc, the output's max_capacitance and no table values */
library ("otter_hd__clkinv_1__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    cell ("sky130_fd_sc_hd__clkinv_1") {
        pin ("A") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 0.1;
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise ("otter_clkinv_1_A_Y") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0");
                    index_2 ("0.001, 0.01");
                }
                fall_transition ("otter_clkinv_1_A_Y") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0");
                    index_2 ("0.001, 0.01");
                }
            }
        }
    }
}
