* converter core: switches, array, drivers, comparator and bias
.subckt sapmon_core vinp vinn track dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 clk dout vref vdd vss

* comparator first, so that a deck of the comparator alone draws its mismatch as the core does
xbias vbias vdd vss sar_bias
xcomparator topp topn clk track vbias dout vdd vss sar_comparator

* sampling
xswitch_p vinp topp track vdd vss sar_bootstrap
xswitch_n vinn topn track vdd vss sar_bootstrap

* array
xdac topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss sar_dac

* wire estimates: 100 um of 1.64 um TopMetal1 from the array to the switch and the comparator,
* from the kit's typical extraction table to substrate (5.649 aF/um2 and 37.383 aF/um an edge)
cwire_p topp vss 8.4f
cwire_n topn vss 8.4f

* bottom-plate drivers
* C5 and C4 sample the input on their bottom plates, so the held input is scaled by the
* same top-plate share as the DAC steps and full scale reaches past 1.0 V
xdrive_p8 dp8 bp8 vref vdd vss sar_driver wn=1.2u wp=2.4u $ widths halve with the weight, down to the minimum from C5
xdrive_p7 dp7 bp7 vref vdd vss sar_driver wn=0.6u wp=1.2u
xdrive_p6 dp6 bp6 vref vdd vss sar_driver wn=0.3u wp=0.6u
xdrive_p5 dp5 bp5 vinp track vref vdd vss sar_sampling_driver wn=0.15u wp=0.3u
xdrive_p4 dp4 bp4 vinp track vref vdd vss sar_sampling_driver wn=0.15u wp=0.3u
xdrive_p3 dp3 bp3 vref vdd vss sar_driver wn=0.15u wp=0.3u
xdrive_p2 dp2 bp2 vref vdd vss sar_driver wn=0.15u wp=0.3u
xdrive_p1 dp1 bp1 vref vdd vss sar_driver wn=0.15u wp=0.3u
xdrive_p0 dp0 bp0 vref vdd vss sar_driver wn=0.15u wp=0.3u
xdrive_n8 dn8 bn8 vref vdd vss sar_driver wn=1.2u wp=2.4u
xdrive_n7 dn7 bn7 vref vdd vss sar_driver wn=0.6u wp=1.2u
xdrive_n6 dn6 bn6 vref vdd vss sar_driver wn=0.3u wp=0.6u
xdrive_n5 dn5 bn5 vinn track vref vdd vss sar_sampling_driver wn=0.15u wp=0.3u
xdrive_n4 dn4 bn4 vinn track vref vdd vss sar_sampling_driver wn=0.15u wp=0.3u
xdrive_n3 dn3 bn3 vref vdd vss sar_driver wn=0.15u wp=0.3u
xdrive_n2 dn2 bn2 vref vdd vss sar_driver wn=0.15u wp=0.3u
xdrive_n1 dn1 bn1 vref vdd vss sar_driver wn=0.15u wp=0.3u
xdrive_n0 dn0 bn0 vref vdd vss sar_driver wn=0.15u wp=0.3u

.ends sapmon_core
