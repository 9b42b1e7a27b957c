* ==============================================================================
* fixture.spice  -  electrode model and load shared by the benches
* ==============================================================================

* Randles electrode: series spreading resistance, double layer shunted by charge transfer
.subckt electrode tissue pin
rs   tissue mid 10k
cdl  mid    pin 300p
rct  mid    pin 100meg
.ends electrode

* same electrode with noiseless resistors, for .noise
.subckt electrode_quiet tissue pin
rs   tissue mid 10k   noisy=0
cdl  mid    pin 300p
rct  mid    pin 100meg noisy=0
.ends electrode_quiet
