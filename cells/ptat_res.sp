* PTAT trim resistor

.subckt ptat_res top vss trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
* Every segment is built from one rppd unit, w = 2 um (process advice), l = 7.8 um for 1043 ohm.
* A set bit closes its switch and shorts the segment, so R = 47.94 - code/16 units
* and the frequency rises with the code.
* The switched segments sit at the top of the string, where an off switch sees its
* source 65 to 110 mV above its grounded gate.

* bit 7, 8 units in series (8.34 k)
XR7A top n7a vss rppd w=2e-6 l=7.8e-6
XR7B n7a n7b vss rppd w=2e-6 l=7.8e-6
XR7C n7b n7c vss rppd w=2e-6 l=7.8e-6
XR7D n7c n7d vss rppd w=2e-6 l=7.8e-6
XR7E n7d n7e vss rppd w=2e-6 l=7.8e-6
XR7F n7e n7f vss rppd w=2e-6 l=7.8e-6
XR7G n7f n7g vss rppd w=2e-6 l=7.8e-6
XR7H n7g n6 vss rppd w=2e-6 l=7.8e-6
* Switches are thick-oxide. A thin-oxide switch that is on leaks about 0.3 nA per um of width
* from its gate into the string at 125 C, 3 % of the core current across the ladder.
* 400 um for about 20 ohm on, so that its drift from 27 C to either end moves R by
* under 0.05 % with six switches on (slow corner codes).
XS7 top trim7 n6 vss sg13_hv_nmos w=400u l=0.45u ng=40 as=68p ad=68p ps=488u pd=488u

* bit 6, 4 units in series
XR6A n6 n6a vss rppd w=2e-6 l=7.8e-6
XR6B n6a n6b vss rppd w=2e-6 l=7.8e-6
XR6C n6b n6c vss rppd w=2e-6 l=7.8e-6
XR6D n6c n5 vss rppd w=2e-6 l=7.8e-6
XS6 n6 trim6 n5 vss sg13_hv_nmos w=400u l=0.45u ng=40 as=68p ad=68p ps=488u pd=488u

* bit 5, 2 units in series
XR5A n5 n5a vss rppd w=2e-6 l=7.8e-6
XR5B n5a n4 vss rppd w=2e-6 l=7.8e-6
XS5 n5 trim5 n4 vss sg13_hv_nmos w=400u l=0.45u ng=40 as=68p ad=68p ps=488u pd=488u

* bit 4, one unit
XR4 n4 n3 vss rppd w=2e-6 l=7.8e-6
XS4 n4 trim4 n3 vss sg13_hv_nmos w=400u l=0.45u ng=40 as=68p ad=68p ps=488u pd=488u

* bit 3, 2 units in parallel
XR3A n3 n2 vss rppd w=2e-6 l=7.8e-6
XR3B n3 n2 vss rppd w=2e-6 l=7.8e-6
XS3 n3 trim3 n2 vss sg13_hv_nmos w=400u l=0.45u ng=40 as=68p ad=68p ps=488u pd=488u

* bit 2, 4 units in parallel
XR2A n2 n1 vss rppd w=2e-6 l=7.8e-6
XR2B n2 n1 vss rppd w=2e-6 l=7.8e-6
XR2C n2 n1 vss rppd w=2e-6 l=7.8e-6
XR2D n2 n1 vss rppd w=2e-6 l=7.8e-6
XS2 n2 trim2 n1 vss sg13_hv_nmos w=400u l=0.45u ng=40 as=68p ad=68p ps=488u pd=488u

* bit 1, 8 units in parallel
XR1A n1 n0 vss rppd w=2e-6 l=7.8e-6
XR1B n1 n0 vss rppd w=2e-6 l=7.8e-6
XR1C n1 n0 vss rppd w=2e-6 l=7.8e-6
XR1D n1 n0 vss rppd w=2e-6 l=7.8e-6
XR1E n1 n0 vss rppd w=2e-6 l=7.8e-6
XR1F n1 n0 vss rppd w=2e-6 l=7.8e-6
XR1G n1 n0 vss rppd w=2e-6 l=7.8e-6
XR1H n1 n0 vss rppd w=2e-6 l=7.8e-6
XS1 n1 trim1 n0 vss sg13_hv_nmos w=400u l=0.45u ng=40 as=68p ad=68p ps=488u pd=488u

* bit 0, 16 units in parallel
XR0A n0 nf vss rppd w=2e-6 l=7.8e-6
XR0B n0 nf vss rppd w=2e-6 l=7.8e-6
XR0C n0 nf vss rppd w=2e-6 l=7.8e-6
XR0D n0 nf vss rppd w=2e-6 l=7.8e-6
XR0E n0 nf vss rppd w=2e-6 l=7.8e-6
XR0F n0 nf vss rppd w=2e-6 l=7.8e-6
XR0G n0 nf vss rppd w=2e-6 l=7.8e-6
XR0H n0 nf vss rppd w=2e-6 l=7.8e-6
XR0I n0 nf vss rppd w=2e-6 l=7.8e-6
XR0J n0 nf vss rppd w=2e-6 l=7.8e-6
XR0K n0 nf vss rppd w=2e-6 l=7.8e-6
XR0L n0 nf vss rppd w=2e-6 l=7.8e-6
XR0M n0 nf vss rppd w=2e-6 l=7.8e-6
XR0N n0 nf vss rppd w=2e-6 l=7.8e-6
XR0O n0 nf vss rppd w=2e-6 l=7.8e-6
XR0P n0 nf vss rppd w=2e-6 l=7.8e-6
XS0 n0 trim0 nf vss sg13_hv_nmos w=400u l=0.45u ng=40 as=68p ad=68p ps=488u pd=488u

* fixed part, 32 units in series (33.4 k)
XF01 nf f01 vss rppd w=2e-6 l=7.8e-6
XF02 f01 f02 vss rppd w=2e-6 l=7.8e-6
XF03 f02 f03 vss rppd w=2e-6 l=7.8e-6
XF04 f03 f04 vss rppd w=2e-6 l=7.8e-6
XF05 f04 f05 vss rppd w=2e-6 l=7.8e-6
XF06 f05 f06 vss rppd w=2e-6 l=7.8e-6
XF07 f06 f07 vss rppd w=2e-6 l=7.8e-6
XF08 f07 f08 vss rppd w=2e-6 l=7.8e-6
XF09 f08 f09 vss rppd w=2e-6 l=7.8e-6
XF10 f09 f10 vss rppd w=2e-6 l=7.8e-6
XF11 f10 f11 vss rppd w=2e-6 l=7.8e-6
XF12 f11 f12 vss rppd w=2e-6 l=7.8e-6
XF13 f12 f13 vss rppd w=2e-6 l=7.8e-6
XF14 f13 f14 vss rppd w=2e-6 l=7.8e-6
XF15 f14 f15 vss rppd w=2e-6 l=7.8e-6
XF16 f15 f16 vss rppd w=2e-6 l=7.8e-6
XF17 f16 f17 vss rppd w=2e-6 l=7.8e-6
XF18 f17 f18 vss rppd w=2e-6 l=7.8e-6
XF19 f18 f19 vss rppd w=2e-6 l=7.8e-6
XF20 f19 f20 vss rppd w=2e-6 l=7.8e-6
XF21 f20 f21 vss rppd w=2e-6 l=7.8e-6
XF22 f21 f22 vss rppd w=2e-6 l=7.8e-6
XF23 f22 f23 vss rppd w=2e-6 l=7.8e-6
XF24 f23 f24 vss rppd w=2e-6 l=7.8e-6
XF25 f24 f25 vss rppd w=2e-6 l=7.8e-6
XF26 f25 f26 vss rppd w=2e-6 l=7.8e-6
XF27 f26 f27 vss rppd w=2e-6 l=7.8e-6
XF28 f27 f28 vss rppd w=2e-6 l=7.8e-6
XF29 f28 f29 vss rppd w=2e-6 l=7.8e-6
XF30 f29 f30 vss rppd w=2e-6 l=7.8e-6
XF31 f30 f31 vss rppd w=2e-6 l=7.8e-6
XF32 f31 vss vss rppd w=2e-6 l=7.8e-6

* estimated wire loads, 320 um of string in 4 rows
CWT top vss 15f
CW6 n6 vss 10f
CW5 n5 vss 8f
CW4 n4 vss 6f
CW3 n3 vss 6f
CW2 n2 vss 8f
CW1 n1 vss 10f
CW0 n0 vss 15f
CWF nf vss 20f
.ends ptat_res
