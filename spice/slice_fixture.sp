* DRIVERS AND LOADS
* The clock driver is sized to give the edges of the lane's phase buffers, 50 ps at ss and 32 ps at ff (10 to 90 %).
.subckt clock_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 m=1
xn out in vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1
.ends

* retimer latch input
.subckt retimer_load in vdd vss
xp load in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn load in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

* previous slice's gates on dnx or dbx: next-valid port devices, next inverter, high-threshold inverter
.subckt neighbour_load in vdd vss
xvalid_p valid in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 m=1
xvalid_n valid in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xnext_p next in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xnext_n next in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xlow_p low in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1
xlow_n low in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

* charge pump switch gate
.subckt pump_load in vss
xn vss in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
.ends
