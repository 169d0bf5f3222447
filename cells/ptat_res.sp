* PTAT trim resistor

.subckt ptat_res top vss trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
* Every resistor is one rppd unit U, w = 2 um (process advice), l = 16.26 um for 2136 ohm,
* so that the layout can interleave the units with end dummies.
* Each bit has its own segment of a units in the string, shunted by a branch of b units
* in series with its switch. A set bit closes the branch and lowers the segment by
* a^2 / (a + b), so R = U (752 - code) / 32 and the frequency rises with the code.
* A closed switch carries the share a / (a + b) of the core current, so its on-resistance
* enters R only with the weight (a / (a + b))^2, at most 1/4.
* The switched segments sit at the top of the string, where an off switch sees its
* source 18 to 73 mV above its grounded gate.
* Switches are thick-oxide, since a thin-oxide switch that is on leaks its gate current
* into the string at 125 C. L = 0.6 um, because at equal on-resistance it leaks half as
* much as L = 0.45 um at 125 C (ff).

* bit 7, 8 U shunted by 8 U, a step of 4 U
XR7A top r7a vss rppd w=2e-6 l=16.26e-6
XR7B r7a r7b vss rppd w=2e-6 l=16.26e-6
XR7C r7b r7c vss rppd w=2e-6 l=16.26e-6
XR7D r7c r7d vss rppd w=2e-6 l=16.26e-6
XR7E r7d r7e vss rppd w=2e-6 l=16.26e-6
XR7F r7e r7f vss rppd w=2e-6 l=16.26e-6
XR7G r7f r7g vss rppd w=2e-6 l=16.26e-6
XR7H r7g n6 vss rppd w=2e-6 l=16.26e-6
XB7A top b7a vss rppd w=2e-6 l=16.26e-6
XB7B b7a b7b vss rppd w=2e-6 l=16.26e-6
XB7C b7b b7c vss rppd w=2e-6 l=16.26e-6
XB7D b7c b7d vss rppd w=2e-6 l=16.26e-6
XB7E b7d b7e vss rppd w=2e-6 l=16.26e-6
XB7F b7e b7f vss rppd w=2e-6 l=16.26e-6
XB7G b7f b7g vss rppd w=2e-6 l=16.26e-6
XB7H b7g s7 vss rppd w=2e-6 l=16.26e-6
* 600 um for about 23 ohm on at ss and 1.08 V, 6 ohm in R
* It is narrower than bits 6 to 4, since its 8 U segment sees the most leakage when off.
XS7 s7 trim7 n6 vss sg13_hv_nmos w=600u l=0.6u ng=60 as=102p ad=102p ps=732u pd=732u

* bit 6, 4 U shunted by 4 U, a step of 2 U
XR6A n6 r6a vss rppd w=2e-6 l=16.26e-6
XR6B r6a r6b vss rppd w=2e-6 l=16.26e-6
XR6C r6b r6c vss rppd w=2e-6 l=16.26e-6
XR6D r6c n5 vss rppd w=2e-6 l=16.26e-6
XB6A n6 b6a vss rppd w=2e-6 l=16.26e-6
XB6B b6a b6b vss rppd w=2e-6 l=16.26e-6
XB6C b6b b6c vss rppd w=2e-6 l=16.26e-6
XB6D b6c s6 vss rppd w=2e-6 l=16.26e-6
* 800 um for about 17 ohm on, 4.4 ohm in R
XS6 s6 trim6 n5 vss sg13_hv_nmos w=800u l=0.6u ng=80 as=136p ad=136p ps=976u pd=976u

* bit 5, 2 U shunted by 2 U, a step of 1 U
XR5A n5 r5a vss rppd w=2e-6 l=16.26e-6
XR5B r5a n4 vss rppd w=2e-6 l=16.26e-6
XB5A n5 b5a vss rppd w=2e-6 l=16.26e-6
XB5B b5a s5 vss rppd w=2e-6 l=16.26e-6
* 800 um, the same weight as bit 6
XS5 s5 trim5 n4 vss sg13_hv_nmos w=800u l=0.6u ng=80 as=136p ad=136p ps=976u pd=976u

* bit 4, 1 U shunted by 1 U, a step of U/2
XR4A n4 n3 vss rppd w=2e-6 l=16.26e-6
XB4A n4 s4 vss rppd w=2e-6 l=16.26e-6
* 800 um, the same weight as bit 6
XS4 s4 trim4 n3 vss sg13_hv_nmos w=800u l=0.6u ng=80 as=136p ad=136p ps=976u pd=976u

* bit 3, 1 U shunted by 3 U, a step of U/4
XR3A n3 n2 vss rppd w=2e-6 l=16.26e-6
XB3A n3 b3a vss rppd w=2e-6 l=16.26e-6
XB3B b3a b3b vss rppd w=2e-6 l=16.26e-6
XB3C b3b s3 vss rppd w=2e-6 l=16.26e-6
* 300 um for about 47 ohm on, 2.9 ohm in R at the weight of 1/16
XS3 s3 trim3 n2 vss sg13_hv_nmos w=300u l=0.6u ng=30 as=51p ad=51p ps=366u pd=366u

* bit 2, U/2 shunted by 1.5 U, a step of U/8
XR2A n2 n1 vss rppd w=2e-6 l=16.26e-6
XR2B n2 n1 vss rppd w=2e-6 l=16.26e-6
XB2A n2 b2a vss rppd w=2e-6 l=16.26e-6
XB2B b2a s2 vss rppd w=2e-6 l=16.26e-6
XB2C b2a s2 vss rppd w=2e-6 l=16.26e-6
* 300 um, the same weight as bit 3
XS2 s2 trim2 n1 vss sg13_hv_nmos w=300u l=0.6u ng=30 as=51p ad=51p ps=366u pd=366u

* bit 1, U/2 shunted by 3.5 U, a step of U/16
XR1A n1 n0 vss rppd w=2e-6 l=16.26e-6
XR1B n1 n0 vss rppd w=2e-6 l=16.26e-6
XB1A n1 b1a vss rppd w=2e-6 l=16.26e-6
XB1B b1a b1b vss rppd w=2e-6 l=16.26e-6
XB1C b1b b1c vss rppd w=2e-6 l=16.26e-6
XB1D b1c s1 vss rppd w=2e-6 l=16.26e-6
XB1E b1c s1 vss rppd w=2e-6 l=16.26e-6
* 120 um for about 117 ohm on, 1.8 ohm in R at the weight of 1/64
XS1 s1 trim1 n0 vss sg13_hv_nmos w=120u l=0.6u ng=12 as=20.4p ad=20.4p ps=146u pd=146u

* bit 0, U/2 shunted by 7.5 U, a step of U/32
XR0A n0 nf vss rppd w=2e-6 l=16.26e-6
XR0B n0 nf vss rppd w=2e-6 l=16.26e-6
XB0A n0 b0a vss rppd w=2e-6 l=16.26e-6
XB0B b0a b0b vss rppd w=2e-6 l=16.26e-6
XB0C b0b b0c vss rppd w=2e-6 l=16.26e-6
XB0D b0c b0d vss rppd w=2e-6 l=16.26e-6
XB0E b0d b0e vss rppd w=2e-6 l=16.26e-6
XB0F b0e b0f vss rppd w=2e-6 l=16.26e-6
XB0G b0f b0g vss rppd w=2e-6 l=16.26e-6
XB0H b0g s0 vss rppd w=2e-6 l=16.26e-6
XB0I b0g s0 vss rppd w=2e-6 l=16.26e-6
* 60 um for about 233 ohm on, 0.9 ohm in R at the weight of 1/256
XS0 s0 trim0 nf vss sg13_hv_nmos w=60u l=0.6u ng=6 as=10.2p ad=10.2p ps=73u pd=73u

* fixed part, 6 U
XF1 nf f1 vss rppd w=2e-6 l=16.26e-6
XF2 f1 f2 vss rppd w=2e-6 l=16.26e-6
XF3 f2 f3 vss rppd w=2e-6 l=16.26e-6
XF4 f3 f4 vss rppd w=2e-6 l=16.26e-6
XF5 f4 f5 vss rppd w=2e-6 l=16.26e-6
XF6 f5 vss vss rppd w=2e-6 l=16.26e-6

* estimated wire loads, 63 units of 20 um pitch in 4 rows
CWT top vss 15f
CW6 n6 vss 10f
CW5 n5 vss 8f
CW4 n4 vss 6f
CW3 n3 vss 6f
CW2 n2 vss 8f
CW1 n1 vss 10f
CW0 n0 vss 15f
CWF nf vss 20f
CWS7 s7 vss 12f
CWS6 s6 vss 8f
CWS5 s5 vss 6f
CWS4 s4 vss 4f
CWS3 s3 vss 4f
CWS2 s2 vss 5f
CWS1 s1 vss 6f
CWS0 s0 vss 10f
.ends ptat_res
