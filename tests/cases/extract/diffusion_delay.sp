* clkinv_1 and nand2_4 at tt, netlists from FOLDER
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "FOLDER/sky130_fd_sc_hd__clkinv_1.spice"
.include "FOLDER/sky130_fd_sc_hd__nand2_4.spice"
.temp 25
.param slew=23.0506p cinv=3.62437f cnand=5.09839f
.param ramp={slew/0.6}

vpwr vpwr 0 1.8
vin a 0 pwl(0 0 0.1n 0 {0.1n+ramp} 1.8 {2.6n+ramp} 1.8 {2.6n+2*ramp} 0)
xinv a 0 0 vpwr vpwr yinv sky130_fd_sc_hd__clkinv_1
cinv yinv 0 {cinv}
xnand a vpwr 0 0 vpwr vpwr ynand sky130_fd_sc_hd__nand2_4
cnand ynand 0 {cnand}

.control
set num_threads=1
set numdgt=6
foreach point 1 2 3
  if $point = 2
    alterparam slew=122.474p
    alterparam cinv=9.75806f
    alterparam cnand=16.2804f
    reset
  end
  if $point = 3
    alterparam slew=650.743p
    alterparam cinv=26.2721f
    alterparam cnand=51.9871f
    reset
  end
  tran 1p 7n 0 1p
  echo point $point
  foreach y yinv ynand
    meas tran tphl trig v(a) val=0.9 rise=1 targ v($y) val=0.9 fall=1
    meas tran tplh trig v(a) val=0.9 fall=1 targ v($y) val=0.9 rise=1
    meas tran tf trig v($y) val=1.44 fall=1 targ v($y) val=0.36 fall=1
    meas tran tr trig v($y) val=0.36 rise=1 targ v($y) val=1.44 rise=1
    echo $y fall_delay = $&tphl rise_delay = $&tplh fall_slew = $&tf rise_slew = $&tr
  end
end
.endc
.end
