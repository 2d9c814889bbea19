tultank cosim: the sequencer's RTL, through d_cosim, sweeps SCODE 0 and 1 in TEST mode and counts DIVOUT
.include benches/parts.inc
.param test=1 sequencer=1

* XSPICE lowers trtol to 1 for its 'A' devices, and both integration methods have stalled on
* the drawn core's rhigh strings at some point of some run. In this 260 ns run gear stopped at
* 72 ns with too small a step and the trapezoidal rule, as in the other benches, ran through.

* TESTER
* The tester clock runs at 1 GHz, twenty times the sequencer's fastest rated clock, and the wrapper
* shortens the settling wait to 32 clocks and the gate to 64, so that two codes fit in 260 ns of
* transient. Icarus evaluates the RTL without delays, so the counts are what is judged. The bank has
* not settled 32 ns after an SCODE change, so each count is compared with the tank cycles inside its own gate.
* Reset is released at 20 ns, once the tank runs, so the first gate opens at about 55 ns.
vclock clockdrive 0 pulse(0 {vdd} 2n 100p 100p 400p 1n)
vreset resetdrive 0 pwl(0 0 20n 0 20.1n {vdd})
abridge_in [clockdrive resetdrive test divout] [dclock dreset dtest ddivout] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6

* SEQUENCER
* build/cosim/cosim_seq.vvp is compiled from the RTL by make cosim.
asequencer [dclock dreset dtest ddivout] [dscode3 dscode2 dscode1 dscode0 dgate] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/cosim_seq.vvp"]
abridge_out [dscode3 dscode2 dscode1 dscode0 dgate] [scodedrive3 scodedrive2 scodedrive1 scodedrive0 gate] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
rgate gate 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(tankp) v(tankn) v(divout) v(gate)
tran 8p 260n 40n 8p
wrdata cosim.txt v(tankp) v(tankn) v(divout) v(gate)
.endc
