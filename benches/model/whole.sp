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
* each run for its trapezoidal steps, which brings 16 ps within 0.004% of 8 ps. At 24 ps with the
* truncation control of parts.inc, fast, the corrected frequencies of codes 0 and 15 moved by 0.006%
* from 16 ps, and the agreement read 0.186% against 0.189%.
save v(tankp) v(tankn) v(xdut.xamplitude.integ)
tran 24p 26n 15n 24p
wrdata whole.txt v(tankp) v(tankn) v(xdut.xamplitude.integ)
.endc
.end
