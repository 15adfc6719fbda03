* bottom-plate driver that also samples the input while tracking
* The pull-up reconnects through a delayed copy of track, so the plate leaves the input
* only after the top-plate switch has opened. That keeps the sampled charge, and the plate's
* step from the input to vref then scales the held input down by the capacitor's share.
.subckt sar_sampling_driver in out vin track vref vdd vss wn=0.15u wp=0.3u
XMP out in pull vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ scaled with the weight
XMG pull late vref vdd sg13_lv_pmos w={2*wp} l=0.13u ng=1 $ series gate, twice the width so the pull-up keeps its strength
XMN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ off while tracking, since the logic holds the bit low

* input switch
XTN out track vin vss sg13_lv_nmos w=2u l=0.13u ng=1 $ passes the lower half of the input range
XTP out trackb vin vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ passes the upper half, 5 kohm with XTN at 0.5 V and ss_cold

* delayed track for the series gate
XI1N trackb track vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives the input switch
XI1P trackb track vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ drives the input switch
XI2N late trackb vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ long channel, about 1 ns of delay into the series gate
XI2P late trackb vdd vdd sg13_lv_pmos w=0.6u l=1u ng=1 $ long channel
.ends sar_sampling_driver
