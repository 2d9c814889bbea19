tultank model whole: the whole circuit at one code and sensor
* models.inc holds the corner's models and parameters, parts.inc the bench parts around the macro,
* and run.inc the code and sensor of this run.
.include models.inc
.include parts.inc
.include run.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* RUN LENGTH
* 45 ns at an 8 ps trapezoidal step. The extractor reads the last 20 periods and refuses them unless settled.
save v(tankp) v(tankn) v(xdut.xamplitude.integ)
tran 8p 45n 25n 8p
wrdata whole.txt v(tankp) v(tankn) v(xdut.xamplitude.integ)
.endc
.end
