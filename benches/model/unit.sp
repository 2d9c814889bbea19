tultank model unit: one varactor unit on and one off, driven at the tank's frequency and amplitude
* models.inc holds the corner's models and parameters, cells.inc the blocks and run.inc freq and amp.
.include models.inc
.include cells.inc
.include run.inc

* UNITS
* Each gate and SD level comes through 8 unit rhigh resistors, as one unit of bit 0 sees.
xon onp onn gon sdon 0 tultank_varunit
xoff offp offn goff sdoff 0 tultank_varunit
xrgon_1 highg gon_1 0 rhigh w=0.5u l=1u
xrgon_2 gon_1 gon_2 0 rhigh w=0.5u l=1u
xrgon_3 gon_2 gon_3 0 rhigh w=0.5u l=1u
xrgon_4 gon_3 gon_4 0 rhigh w=0.5u l=1u
xrgon_5 gon_4 gon_5 0 rhigh w=0.5u l=1u
xrgon_6 gon_5 gon_6 0 rhigh w=0.5u l=1u
xrgon_7 gon_6 gon_7 0 rhigh w=0.5u l=1u
xrgon_8 gon_7 gon 0 rhigh w=0.5u l=1u
xrsoff_1 highsd sdoff_1 0 rhigh w=0.5u l=1u
xrsoff_2 sdoff_1 sdoff_2 0 rhigh w=0.5u l=1u
xrsoff_3 sdoff_2 sdoff_3 0 rhigh w=0.5u l=1u
xrsoff_4 sdoff_3 sdoff_4 0 rhigh w=0.5u l=1u
xrsoff_5 sdoff_4 sdoff_5 0 rhigh w=0.5u l=1u
xrsoff_6 sdoff_5 sdoff_6 0 rhigh w=0.5u l=1u
xrsoff_7 sdoff_6 sdoff_7 0 rhigh w=0.5u l=1u
xrsoff_8 sdoff_7 sdoff 0 rhigh w=0.5u l=1u
xrsdon_1 0 sdon_1 0 rhigh w=0.5u l=1u
xrsdon_2 sdon_1 sdon_2 0 rhigh w=0.5u l=1u
xrsdon_3 sdon_2 sdon_3 0 rhigh w=0.5u l=1u
xrsdon_4 sdon_3 sdon_4 0 rhigh w=0.5u l=1u
xrsdon_5 sdon_4 sdon_5 0 rhigh w=0.5u l=1u
xrsdon_6 sdon_5 sdon_6 0 rhigh w=0.5u l=1u
xrsdon_7 sdon_6 sdon_7 0 rhigh w=0.5u l=1u
xrsdon_8 sdon_7 sdon 0 rhigh w=0.5u l=1u
xrgoff_1 0 goff_1 0 rhigh w=0.5u l=1u
xrgoff_2 goff_1 goff_2 0 rhigh w=0.5u l=1u
xrgoff_3 goff_2 goff_3 0 rhigh w=0.5u l=1u
xrgoff_4 goff_3 goff_4 0 rhigh w=0.5u l=1u
xrgoff_5 goff_4 goff_5 0 rhigh w=0.5u l=1u
xrgoff_6 goff_5 goff_6 0 rhigh w=0.5u l=1u
xrgoff_7 goff_6 goff_7 0 rhigh w=0.5u l=1u
xrgoff_8 goff_7 goff 0 rhigh w=0.5u l=1u
vhighg highg 0 {vdd}
vhighsd highsd 0 {vdd}

* TANK DRIVE
* A pure differential sine about a common mode that the coupling capacitors block.
vonp onp 0 sin(0.5 {amp/2} {freq})
vonn onn 0 sin(0.5 {amp/2} {freq} 0 0 180)
voffp offp 0 sin(0.5 {amp/2} {freq})
voffn offn 0 sin(0.5 {amp/2} {freq} 0 0 180)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(onp) v(onn) i(vonp) i(vonn) i(voffp) i(voffn)
tran 1p 6n 2n 1p
wrdata unit.txt v(onp) v(onn) i(vonp) i(vonn) i(voffp) i(voffn)
.endc
.end
