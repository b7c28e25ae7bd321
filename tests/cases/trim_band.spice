* a test circuit for the trim search, not the ctia: the current into IN reaches SH through C_A above about 1 MHz,
* C_H with rh_trim to a DC VB2 makes one pole near 160 MHz and R_L with C_L a second near 480 MHz, so the band's
* upper -3 dB point moves with the code while its rising edge, like the ctia's, is still short of the top at 1 MHz
iin 0 in dc 0 ac 1
xra in vb2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=13.585
xca in sh sky130_fd_pr__cap_mim_m3_1 w=31.475 l=31.475
xch sh 0 sky130_fd_pr__cap_mim_m3_1 w=31.475 l=31.475
xdut sh vb2 trim3 trim2 trim1 trim0 0 rh_trim
xrl sh out 0 sky130_fd_pr__res_xhigh_po w=1.41 l=6.735
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9

vb2 vb2 0 0.6
vdd vdd 0 {vdd}
