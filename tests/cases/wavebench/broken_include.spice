* subcircuit shells for tests/wavebench.test, one include missing
.include "nand2_4.spice"
.include "nocell.spice"
