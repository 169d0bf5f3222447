* PTAT bipolar array

.subckt ptat_array a b e24 vss
* Self-heating is off (selft=0). Q1 dissipates about 1.4 uW, which the kit's 11 kK/W lifts
* by 16 mK, a reading offset near -0.08 C that the trim removes to first order. With it
* on, ngspice stalls in the thermal node while the core starts from a supply ramp.

* Q1 at the centre of the common centroid, one emitter 0.12 x 0.96 um
XQ1 a a vss vss npn13G2 Nx=1 selft=0

* 24 units in parallel, one instance each so that each draws its own mismatch
XU1 b b e24 vss npn13G2 Nx=1 selft=0
XU2 b b e24 vss npn13G2 Nx=1 selft=0
XU3 b b e24 vss npn13G2 Nx=1 selft=0
XU4 b b e24 vss npn13G2 Nx=1 selft=0
XU5 b b e24 vss npn13G2 Nx=1 selft=0
XU6 b b e24 vss npn13G2 Nx=1 selft=0
XU7 b b e24 vss npn13G2 Nx=1 selft=0
XU8 b b e24 vss npn13G2 Nx=1 selft=0
XU9 b b e24 vss npn13G2 Nx=1 selft=0
XU10 b b e24 vss npn13G2 Nx=1 selft=0
XU11 b b e24 vss npn13G2 Nx=1 selft=0
XU12 b b e24 vss npn13G2 Nx=1 selft=0
XU13 b b e24 vss npn13G2 Nx=1 selft=0
XU14 b b e24 vss npn13G2 Nx=1 selft=0
XU15 b b e24 vss npn13G2 Nx=1 selft=0
XU16 b b e24 vss npn13G2 Nx=1 selft=0
XU17 b b e24 vss npn13G2 Nx=1 selft=0
XU18 b b e24 vss npn13G2 Nx=1 selft=0
XU19 b b e24 vss npn13G2 Nx=1 selft=0
XU20 b b e24 vss npn13G2 Nx=1 selft=0
XU21 b b e24 vss npn13G2 Nx=1 selft=0
XU22 b b e24 vss npn13G2 Nx=1 selft=0
XU23 b b e24 vss npn13G2 Nx=1 selft=0
XU24 b b e24 vss npn13G2 Nx=1 selft=0

.ends ptat_array
