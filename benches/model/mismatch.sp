tultank model mismatch: 16 varactor units of one mismatch sample, on and then off
* models.inc holds the corner's mismatch models and the seed, cells.inc the blocks and run.inc freq and amp.
* Every unit is its own instance, so each draws its own mismatch, and the draw is kept across the reset.
.include models.inc
.include cells.inc
.include run.inc
.param state=1

* BIAS
* State 1 is on (gates at VDD, SD at VSS) and state 0 off. The 16 units share one level pair
* through 1.8 kohm, which is 8 unit rhigh resistors for each unit.
vgate gatedrive 0 {state*vdd}
vsd sddrive 0 {(1-state)*vdd}
rgate gatedrive g 1.8k
rsd sddrive sd 1.8k

* TANK DRIVE
vdrivep drivep 0 sin(0.5 {amp/2} {freq})
vdriven driven 0 sin(0.5 {amp/2} {freq} 0 0 180)

* UNITS
xunit1 p1 n1 g sd 0 tultank_varunit
vp1 p1 drivep 0
vn1 n1 driven 0
xunit2 p2 n2 g sd 0 tultank_varunit
vp2 p2 drivep 0
vn2 n2 driven 0
xunit3 p3 n3 g sd 0 tultank_varunit
vp3 p3 drivep 0
vn3 n3 driven 0
xunit4 p4 n4 g sd 0 tultank_varunit
vp4 p4 drivep 0
vn4 n4 driven 0
xunit5 p5 n5 g sd 0 tultank_varunit
vp5 p5 drivep 0
vn5 n5 driven 0
xunit6 p6 n6 g sd 0 tultank_varunit
vp6 p6 drivep 0
vn6 n6 driven 0
xunit7 p7 n7 g sd 0 tultank_varunit
vp7 p7 drivep 0
vn7 n7 driven 0
xunit8 p8 n8 g sd 0 tultank_varunit
vp8 p8 drivep 0
vn8 n8 driven 0
xunit9 p9 n9 g sd 0 tultank_varunit
vp9 p9 drivep 0
vn9 n9 driven 0
xunit10 p10 n10 g sd 0 tultank_varunit
vp10 p10 drivep 0
vn10 n10 driven 0
xunit11 p11 n11 g sd 0 tultank_varunit
vp11 p11 drivep 0
vn11 n11 driven 0
xunit12 p12 n12 g sd 0 tultank_varunit
vp12 p12 drivep 0
vn12 n12 driven 0
xunit13 p13 n13 g sd 0 tultank_varunit
vp13 p13 drivep 0
vn13 n13 driven 0
xunit14 p14 n14 g sd 0 tultank_varunit
vp14 p14 drivep 0
vn14 n14 driven 0
xunit15 p15 n15 g sd 0 tultank_varunit
vp15 p15 drivep 0
vn15 n15 driven 0
xunit16 p16 n16 g sd 0 tultank_varunit
vp16 p16 drivep 0
vn16 n16 driven 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
let state = 1
while state >= 0
  alterparam state = $&state
  reset
  save v(drivep) v(driven) i(vp1) i(vn1) i(vp2) i(vn2) i(vp3) i(vn3) i(vp4) i(vn4) i(vp5) i(vn5) i(vp6) i(vn6) i(vp7) i(vn7) i(vp8) i(vn8)
+ i(vp9) i(vn9) i(vp10) i(vn10) i(vp11) i(vn11) i(vp12) i(vn12) i(vp13) i(vn13) i(vp14) i(vn14) i(vp15) i(vn15) i(vp16) i(vn16)
  tran 1p 6n 2n 1p
  wrdata mismatch_s{$&state}.txt v(drivep) v(driven) i(vp1) i(vn1) i(vp2) i(vn2) i(vp3) i(vn3) i(vp4) i(vn4) i(vp5) i(vn5) i(vp6) i(vn6) i(vp7) i(vn7) i(vp8) i(vn8)
+ i(vp9) i(vn9) i(vp10) i(vn10) i(vp11) i(vn11) i(vp12) i(vn12) i(vp13) i(vn13) i(vp14) i(vn14) i(vp15) i(vn15) i(vp16) i(vn16)
  destroy all
  let state = state - 1
end
.endc
.end
