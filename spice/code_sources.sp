* CODE BITS
* The codes arrive as voltages equal to their values, so that a dc sweep can step through them. Each bit reaches
* the DAC through 200 ohm, as from the controller's flops.
.subckt code_bits coarse_code fine_code coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine0 fine1 fine2 fine3 fine4 fine5 vss
bcoarse0 drive_coarse0 vss v = vdd * (floor(v(coarse_code) / 1 + 1e-3) - 2 * floor(v(coarse_code) / 2 + 1e-3))
bcoarse1 drive_coarse1 vss v = vdd * (floor(v(coarse_code) / 2 + 1e-3) - 2 * floor(v(coarse_code) / 4 + 1e-3))
bcoarse2 drive_coarse2 vss v = vdd * (floor(v(coarse_code) / 4 + 1e-3) - 2 * floor(v(coarse_code) / 8 + 1e-3))
bcoarse3 drive_coarse3 vss v = vdd * (floor(v(coarse_code) / 8 + 1e-3) - 2 * floor(v(coarse_code) / 16 + 1e-3))
bcoarse4 drive_coarse4 vss v = vdd * (floor(v(coarse_code) / 16 + 1e-3) - 2 * floor(v(coarse_code) / 32 + 1e-3))
bcoarse5 drive_coarse5 vss v = vdd * (floor(v(coarse_code) / 32 + 1e-3) - 2 * floor(v(coarse_code) / 64 + 1e-3))
bcoarse6 drive_coarse6 vss v = vdd * (floor(v(coarse_code) / 64 + 1e-3) - 2 * floor(v(coarse_code) / 128 + 1e-3))
bfine0 drive_fine0 vss v = vdd * (floor(v(fine_code) / 1 + 1e-3) - 2 * floor(v(fine_code) / 2 + 1e-3))
bfine1 drive_fine1 vss v = vdd * (floor(v(fine_code) / 2 + 1e-3) - 2 * floor(v(fine_code) / 4 + 1e-3))
bfine2 drive_fine2 vss v = vdd * (floor(v(fine_code) / 4 + 1e-3) - 2 * floor(v(fine_code) / 8 + 1e-3))
bfine3 drive_fine3 vss v = vdd * (floor(v(fine_code) / 8 + 1e-3) - 2 * floor(v(fine_code) / 16 + 1e-3))
bfine4 drive_fine4 vss v = vdd * (floor(v(fine_code) / 16 + 1e-3) - 2 * floor(v(fine_code) / 32 + 1e-3))
bfine5 drive_fine5 vss v = vdd * (floor(v(fine_code) / 32 + 1e-3) - 2 * floor(v(fine_code) / 64 + 1e-3))
rcoarse0 drive_coarse0 coarse0 200
rcoarse1 drive_coarse1 coarse1 200
rcoarse2 drive_coarse2 coarse2 200
rcoarse3 drive_coarse3 coarse3 200
rcoarse4 drive_coarse4 coarse4 200
rcoarse5 drive_coarse5 coarse5 200
rcoarse6 drive_coarse6 coarse6 200
rfine0 drive_fine0 fine0 200
rfine1 drive_fine1 fine1 200
rfine2 drive_fine2 fine2 200
rfine3 drive_fine3 fine3 200
rfine4 drive_fine4 fine4 200
rfine5 drive_fine5 fine5 200
.ends
