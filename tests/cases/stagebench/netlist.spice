* The cells of bench stage
.include "clkinv_1.spice"
.include "nand2_4.spice"
