* bootstrapped sampling switch, thick-oxide device with its body at vss
.subckt sar_bootstrap vin top track vdd vss

* track inverter
XMIP trackb track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives two small gates
XMIN trackb track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives two small gates

* sampling switch
XMS vin gate top vss sg13_hv_nmos w=4.5u l=0.6u ng=1 $ 7 kohm at ss_cold and 1.0 V, 13 time constants in a clock with the source; narrow because its turn-off charge follows the input through the body effect
CWG gate vss 5f $ gate wire estimate

* boost capacitor and its charging path
XCB boost bottom cap_cmim w=40u l=40u $ 2.4 pF holds the boost at 0.93 vdd against the switch gate
XMB bottom trackb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ empties the bottom plate during hold
XMC boost gate vdd boost sg13_lv_pmos w=1u l=0.13u ng=1 $ recharges the boost capacitor over the hold time

* boost connection while tracking
XMG boost control gate boost sg13_lv_pmos w=4u l=0.13u ng=1 $ gate rise within a few ns
XMI vin gate bottom vss sg13_hv_nmos w=4u l=0.45u ng=1 $ sees the boosted gate, so thick oxide
XMX boost gate control boost sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds control high during hold, overpowered by XMT at the start of tracking
XMT control track bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 $ starts tracking, stronger than XMX
XMF control gate bottom vss sg13_hv_nmos w=1u l=0.45u ng=1 $ passes the full input to control, so XMG sees vdd at most

* gate pull-down
XMP gate vdd guard vss sg13_hv_nmos w=8u l=0.45u ng=2 $ protecting device, stronger than XMG so the switch opens in under 1 ns
XMD guard trackb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ guard stays below vdd, so thin oxide
.ends sar_bootstrap
