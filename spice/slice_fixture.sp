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

* offset trim lines of one sampler, decoded from sign and magnitude as the register port decodes them: code
* +1 to +63 lowers the lines of the set bits on the mid side (cap), -1 to -63 those on the mid_b side (cap_b),
* and every other line sits at vdd. Each line comes through the resistance of its driver and wire.
.subckt trim_lines cap0 cap1 cap2 cap3 cap4 cap5 cap0_b cap1_b cap2_b cap3_b cap4_b cap5_b vdd vss code=0
.param magnitude={abs(code)}
.param up={code > 0 ? 1 : 0}
.param down={code < 0 ? 1 : 0}
.param bit0={magnitude - 2*floor(magnitude/2)}
.param bit1={floor(magnitude/2) - 2*floor(magnitude/4)}
.param bit2={floor(magnitude/4) - 2*floor(magnitude/8)}
.param bit3={floor(magnitude/8) - 2*floor(magnitude/16)}
.param bit4={floor(magnitude/16) - 2*floor(magnitude/32)}
.param bit5={floor(magnitude/32) - 2*floor(magnitude/64)}
vcap0 cap0_drive vss {vdd*(1 - up*bit0)}
vcap1 cap1_drive vss {vdd*(1 - up*bit1)}
vcap2 cap2_drive vss {vdd*(1 - up*bit2)}
vcap3 cap3_drive vss {vdd*(1 - up*bit3)}
vcap4 cap4_drive vss {vdd*(1 - up*bit4)}
vcap5 cap5_drive vss {vdd*(1 - up*bit5)}
vcap0_b cap0_b_drive vss {vdd*(1 - down*bit0)}
vcap1_b cap1_b_drive vss {vdd*(1 - down*bit1)}
vcap2_b cap2_b_drive vss {vdd*(1 - down*bit2)}
vcap3_b cap3_b_drive vss {vdd*(1 - down*bit3)}
vcap4_b cap4_b_drive vss {vdd*(1 - down*bit4)}
vcap5_b cap5_b_drive vss {vdd*(1 - down*bit5)}
rcap0 cap0_drive cap0 200
rcap1 cap1_drive cap1 200
rcap2 cap2_drive cap2 200
rcap3 cap3_drive cap3 200
rcap4 cap4_drive cap4 200
rcap5 cap5_drive cap5 200
rcap0_b cap0_b_drive cap0_b 200
rcap1_b cap1_b_drive cap1_b 200
rcap2_b cap2_b_drive cap2_b 200
rcap3_b cap3_b_drive cap3_b 200
rcap4_b cap4_b_drive cap4_b 200
rcap5_b cap5_b_drive cap5_b 200
.ends
