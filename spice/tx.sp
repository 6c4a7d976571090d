.subckt tx d0 d1 d2 d3 d4 d5 d6 d7 clk250 ck0 ck90 ck180 ck270 pad_d pad_c VDD VDDC VSS

* 8:4 STAGE
* stream K carries dK, then dK+4, each for 2 ns
Xser0 d0 d4 clk250 s0 VDD VSS tx_ser2
Xser1 d1 d5 clk250 s1 VDD VSS tx_ser2
Xser2 d2 d6 clk250 s2 VDD VSS tx_ser2
Xser3 d3 d7 clk250 s3 VDD VSS tx_ser2
Xw_clk250 clk250 VSS cparasitic C=15f
Xw_s0 s0 VSS cparasitic C=5f
Xw_s1 s1 VSS cparasitic C=5f
Xw_s2 s2 VSS cparasitic C=5f
Xw_s3 s3 VSS cparasitic C=5f

* 4:1 STAGE
Xmux s0 s1 s2 s3 ck0 ck90 ck180 ck270 serial VDD VSS tx_mux4
Xw_ck0 ck0 VSS cparasitic C=3f
Xw_ck90 ck90 VSS cparasitic C=3f
Xw_ck180 ck180 VSS cparasitic C=3f
Xw_ck270 ck270 VSS cparasitic C=3f
Xw_serial serial VSS cparasitic C=2f

* DATA DRIVER
Xdrv_d serial pad_d VDD VSS tx_drv
Xesd_d pad_d VDD VSS pad_esd

* FORWARDED CLOCK DRIVER
* clk250 goes straight to its driver with no matched delay, because the
* receiver's phase sweep covers the whole 2 ns period.
Xdrv_c clk250 pad_c VDDC VSS tx_drv
Xesd_c pad_c VDDC VSS pad_esd

.ends
