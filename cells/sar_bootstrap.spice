* bootstrapped sampling switch, thick-oxide device with its body at vss
.subckt sar_bootstrap vin top track vdd vss

* track inverter
XMIP trackb track vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the kick capacitor and XMD
XMIN trackb track vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the kick capacitor and XMD

* sampling switch
XMS vin gate top vss sg13_hv_nmos w=4.5u l=0.6u ng=1 $ 7 kohm at ss_cold and 1.0 V, 13 time constants in a clock with the source; narrow because its turn-off charge follows the input through the body effect
CWG gate vss 5f $ gate wire estimate

* boost capacitor and its charging path
* The boost node stays at the input plus vdd while the gate falls at hold, so every device
* between boost and gate is thick oxide.
XCB boost bottom cap_cmim w=40u l=40u $ 2.4 pF holds the boost at 0.93 vdd against the switch gate
XMC boost gate vdd boost sg13_hv_pmos w=3u l=0.4u ng=1 $ recharges the boost capacitor over the hold time, and holds it at vdd against the falling gate

* bottom plate, grounded while the gate is low
* XMB follows the switch gate rather than trackb, so the bottom plate is released only once the
* gate has risen and XMI conducts, and grounded only once the gate has fallen and XMI is off.
XMLP gate_low gate vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 $ sees the boosted gate, so thick oxide
XMLN gate_low gate vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ sees the boosted gate, so thick oxide
XMB bottom gate_low vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ holds the bottom plate against the charge that the gate takes at track start
XCBB bottom vss cap_cmim w=10u l=10u $ 150 fF holds the bottom plate above -0.3 V against the falling gate's kick at hold, since the kit's MIM model gives XCB no bottom-plate parasitic

* boost connection while tracking
XMG boost control gate boost sg13_hv_pmos w=4u l=0.4u ng=1 $ gate rise within a few ns
XMI vin gate bottom vss sg13_hv_nmos w=4u l=0.45u ng=1 $ sees the boosted gate, so thick oxide
XMX boost gate control boost sg13_hv_pmos w=0.5u l=0.4u ng=1 $ holds control high during hold, overpowered by XMT at the start of tracking
XMT control track bottom vss sg13_hv_nmos w=1u l=0.45u ng=1 $ starts tracking; control is boosted while track is low, so thick oxide
XMF control gate bottom vss sg13_hv_nmos w=0.5u l=1u ng=1 $ passes the full input to control; long, so the kick at hold overcomes it

* control kick
* No ground-referenced device can pull control up to the boosted level, so the rising edge of
* trackb kicks control up through XCK and turns XMG off as the gate pull-down starts.
XCK trackb control cap_cmim w=8u l=8u $ 96 fF, several times the rest of control

* gate pull-down
XMP gate vdd guard vss sg13_hv_nmos w=8u l=0.45u ng=2 $ protecting device
XMD guard trackb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ guard stays below vdd, so thin oxide
.ends sar_bootstrap
