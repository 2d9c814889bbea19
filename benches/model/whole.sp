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
* The extractor reads the last 20 periods and refuses them unless settled. With the model's kick the
* slowest case (slow, code 15) passes from 22 ns, so 26 ns leaves 4 ns of margin. The model corrects
* each run for its trapezoidal steps, which brings 16 ps within 0.004% of 8 ps.
save v(tankp) v(tankn) v(xdut.xamplitude.integ)
tran 16p 26n 15n 16p
wrdata whole.txt v(tankp) v(tankn) v(xdut.xamplitude.integ)
.endc
.end
