* startup.sp  -  LNA stack state after supply ramps, with and without a reset pulse
.include cells/lna.spice
.include cells/pga.spice
.include cells/frontend.spice
.include benches/fixture.spice
.include benches/startup_copies.inc

* Gear integration, because trapezoidal rang on the register's outputs after
* the reset edge and the slow_cold run stopped there on settle_i_b. With the
* extracted core the tt run also stopped on 'timestep too small' at the
* electrode's internal node when the power-on hold ended; 1e15 Ohm from every
* node to ground (1 fA at 1 V, against gate currents of tens of pA) lets it on.
* The same stop came back at slow_cold with the four-unit bias lines. With the
* truncation-error factor at 1 instead of 7 the step passes the end of the
* hold at every corner and crossing; a 0.1 fA current tolerance also passed
* slow_cold but stopped at the register or ran past 30 minutes at four crossings.
* Without these options the plain power-up deck (benches/plain_powerup.sp)
* still stops at slow_cold as the power-on reset trips (design note 48).
.option method=gear rshunt=1e15 trtol=1

.include build/probes/startup_save.inc
.control

* The step is held to 0.25 us, which the slow_cold run with the extracted core
* needs at the end of the hold.
tran 2u 4.5m 0 0.25u uic
.endc
.include build/probes/startup_tail.inc
.include benches/startup_checks.inc
.end
