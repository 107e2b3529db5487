* source and drain series resistance in the device models
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
vd d 0 0.05
vg g 0 1.8
vpd pd 0 -0.05
vpg pg 0 -1.8
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 0
vn4 n4 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0
xn1 d g n1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2 d g n2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nrs=0 nrd=0
xn3 d g n3 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xn4 d g n4 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nrs=0 nrd=0
xp1 pd pg p1 0 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
xp2 pd pg p2 0 sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 nrs=0 nrd=0
xp3 pd pg p3 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xp4 pd pg p4 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nrs=0 nrd=0
.control
set num_threads=1
set numdgt=6
op
let r1 = 0.05/i(vn1)
let r2 = 0.05/i(vn2)
let r3 = 0.05/i(vn3)
let r4 = 0.05/i(vn4)
let r5 = 0.05/i(vp1)
let r6 = 0.05/i(vp2)
let r7 = 0.05/i(vp3)
let r8 = 0.05/i(vp4)
echo linear_ohm nfet_01v8 w=0.42 models $&r1 without $&r2
echo linear_ohm nfet_01v8 w=0.65 models $&r3 without $&r4
echo linear_ohm pfet_01v8_hvt w=0.84 models $&r5 without $&r6
echo linear_ohm pfet_01v8_hvt w=1 models $&r7 without $&r8
alter vd dc=1.8
alter vpd dc=-1.8
op
let s1 = i(vn1)
let s2 = i(vn2)
let s3 = i(vn3)
let s4 = i(vn4)
let s5 = i(vp1)
let s6 = i(vp2)
let s7 = i(vp3)
let s8 = i(vp4)
echo idsat_a nfet_01v8 w=0.42 models $&s1 without $&s2
echo idsat_a nfet_01v8 w=0.65 models $&s3 without $&s4
echo idsat_a pfet_01v8_hvt w=0.84 models $&s5 without $&s6
echo idsat_a pfet_01v8_hvt w=1 models $&s7 without $&s8
.endc
.end
