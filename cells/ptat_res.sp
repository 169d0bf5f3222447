* PTAT trim resistor

.subckt ptat_res top vss trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
* Every resistor is rppd, w = 2 um (process advice). U is 2136 ohm, the value of l = 16.26 um.
* Each segment and each branch is one resistor whose length holds n U with its two heads,
* l = (n 2136 - 35 ohm) / 129.2 ohm/um. One resistor a segment, not n units in series, keeps the
* string at 17 devices, since each rppd is a costly device in every transient of the sensor.
* Resistors of different lengths carry different shares of their contact heads, so their
* coefficients differ by up to 35 ppm/K. The switched share of R is small, so R's
* coefficient moves by under 2 ppm/K between codes, under 0.1 C at 125 C.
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
XR7 top n6 vss rppd w=2e-6 l=131.97e-6
XB7 top s7 vss rppd w=2e-6 l=131.97e-6
* 600 um for about 23 ohm on at ss and 1.08 V, 6 ohm in R
* It is narrower than bits 6 to 4, since its 8 U segment sees the most leakage when off.
XS7 s7 trim7 n6 vss sg13_hv_nmos w=600u l=0.6u ng=60 as=102p ad=102p ps=732u pd=732u

* bit 6, 4 U shunted by 4 U, a step of 2 U
XR6 n6 n5 vss rppd w=2e-6 l=65.85e-6
XB6 n6 s6 vss rppd w=2e-6 l=65.85e-6
* 800 um for about 17 ohm on, 4.4 ohm in R
XS6 s6 trim6 n5 vss sg13_hv_nmos w=800u l=0.6u ng=80 as=136p ad=136p ps=976u pd=976u

* bit 5, 2 U shunted by 2 U, a step of 1 U
XR5 n5 n4 vss rppd w=2e-6 l=32.79e-6
XB5 n5 s5 vss rppd w=2e-6 l=32.79e-6
* 800 um, the same weight as bit 6
XS5 s5 trim5 n4 vss sg13_hv_nmos w=800u l=0.6u ng=80 as=136p ad=136p ps=976u pd=976u

* bit 4, 1 U shunted by 1 U, a step of U/2
XR4 n4 n3 vss rppd w=2e-6 l=16.26e-6
XB4 n4 s4 vss rppd w=2e-6 l=16.26e-6
* 800 um, the same weight as bit 6
XS4 s4 trim4 n3 vss sg13_hv_nmos w=800u l=0.6u ng=80 as=136p ad=136p ps=976u pd=976u

* bit 3, 1 U shunted by 3 U, a step of U/4
XR3 n3 n2 vss rppd w=2e-6 l=16.26e-6
XB3 n3 s3 vss rppd w=2e-6 l=49.32e-6
* 300 um for about 47 ohm on, 2.9 ohm in R at the weight of 1/16
XS3 s3 trim3 n2 vss sg13_hv_nmos w=300u l=0.6u ng=30 as=51p ad=51p ps=366u pd=366u

* bit 2, U/2 shunted by 1.5 U, a step of U/8
XR2 n2 n1 vss rppd w=2e-6 l=8.0e-6
XB2 n2 s2 vss rppd w=2e-6 l=24.52e-6
* 300 um, the same weight as bit 3
XS2 s2 trim2 n1 vss sg13_hv_nmos w=300u l=0.6u ng=30 as=51p ad=51p ps=366u pd=366u

* bit 1, U/2 shunted by 3.5 U, a step of U/16
XR1 n1 n0 vss rppd w=2e-6 l=8.0e-6
XB1 n1 s1 vss rppd w=2e-6 l=57.59e-6
* 120 um for about 117 ohm on, 1.8 ohm in R at the weight of 1/64
XS1 s1 trim1 n0 vss sg13_hv_nmos w=120u l=0.6u ng=12 as=20.4p ad=20.4p ps=146u pd=146u

* bit 0, U/2 shunted by 7.5 U, a step of U/32
XR0 n0 nf vss rppd w=2e-6 l=8.0e-6
XB0 n0 s0 vss rppd w=2e-6 l=123.71e-6
* 60 um for about 233 ohm on, 0.9 ohm in R at the weight of 1/256
XS0 s0 trim0 nf vss sg13_hv_nmos w=60u l=0.6u ng=6 as=10.2p ad=10.2p ps=73u pd=73u

* fixed part, 6 U
XF nf vss vss rppd w=2e-6 l=98.91e-6

.ends ptat_res
