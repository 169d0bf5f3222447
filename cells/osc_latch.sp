* Oscillator SR latch

.subckt osc_latch s r q qb vdd vss
* cross-coupled inverters, PMOS sized for a fast q edge into the steering loads
XPA q qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNA q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPB qb q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNB qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set and reset, twice the PMOS width to win the fight at every corner
* With s and r both high, both outputs are pulled low, which discharges both capacitors.
XNS qb s vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNR q r vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* estimated wire loads
CWQ q vss 1.5f
CWQB qb vss 1.5f
.ends osc_latch
