* Oscillator output buffer

.subckt osc_buffer in out vdd vss
* first inverter, light load on the oscillator output
XN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second inverter, 3x for a 100 um route and one cell input at under 0.2 ns edges
XN2 out mid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP2 out mid vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* estimated wire loads
CWM mid vss 1f
CWO out vss 3f
.ends osc_buffer
