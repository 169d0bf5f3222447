* PTAT bipolar array

.subckt ptat_array a b e24 vss
* Q1 at the centre of the common centroid, one emitter 0.12 x 0.96 um
XQ1 a a vss vss npn13G2 Nx=1

* 24 units in parallel, one instance each so that each draws its own mismatch
XU1 b b e24 vss npn13G2 Nx=1
XU2 b b e24 vss npn13G2 Nx=1
XU3 b b e24 vss npn13G2 Nx=1
XU4 b b e24 vss npn13G2 Nx=1
XU5 b b e24 vss npn13G2 Nx=1
XU6 b b e24 vss npn13G2 Nx=1
XU7 b b e24 vss npn13G2 Nx=1
XU8 b b e24 vss npn13G2 Nx=1
XU9 b b e24 vss npn13G2 Nx=1
XU10 b b e24 vss npn13G2 Nx=1
XU11 b b e24 vss npn13G2 Nx=1
XU12 b b e24 vss npn13G2 Nx=1
XU13 b b e24 vss npn13G2 Nx=1
XU14 b b e24 vss npn13G2 Nx=1
XU15 b b e24 vss npn13G2 Nx=1
XU16 b b e24 vss npn13G2 Nx=1
XU17 b b e24 vss npn13G2 Nx=1
XU18 b b e24 vss npn13G2 Nx=1
XU19 b b e24 vss npn13G2 Nx=1
XU20 b b e24 vss npn13G2 Nx=1
XU21 b b e24 vss npn13G2 Nx=1
XU22 b b e24 vss npn13G2 Nx=1
XU23 b b e24 vss npn13G2 Nx=1
XU24 b b e24 vss npn13G2 Nx=1

* estimated wire loads, 7 x 7 array with 3 um pitch
CWA a vss 8f
CWB b vss 25f
CWE e24 vss 25f
.ends ptat_array
