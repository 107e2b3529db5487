/* stand-in for a cell's Liberty under tables/ in tests/stagebench.test: the input
   slew axes of the ring arc, a side arc, the output's max_capacitance and no table
   values */
library ("otter_hd__nand2_4__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    cell ("sky130_fd_sc_hd__nand2_4") {
        pin ("A") {
            direction : input;
        }
        pin ("B") {
            direction : input;
        }
        pin ("Y") {
            direction : output;
            max_capacitance : 0.1;
            function : "(!A) | (!B)";
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise ("otter_nand2_4_B_Y") {
                    index_1 ("0.01, 0.1, 1.0, 2.0");
                    index_2 ("0.001, 0.01");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                when : "B";
                cell_rise ("otter_nand2_4_A_Y") {
                    index_1 ("0.01, 0.03, 0.09, 0.27, 0.81");
                    index_2 ("0.001, 0.01");
                }
                cell_fall ("otter_nand2_4_A_Y") {
                    index_1 ("0.01, 0.03, 0.09, 0.27, 0.81");
                    index_2 ("0.001, 0.01");
                }
            }
        }
    }
}
