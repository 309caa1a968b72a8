* ------------------------------------------------------------------------------
* sar_analog.spice  switches, CDAC, drivers, comparator and buffers
* ------------------------------------------------------------------------------

.subckt sar_analog VINP VINN VREF CLK SAMP CMPEN NTRIM2 NTRIM1 NTRIM0
+ DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN6 DN5 DN4 DN3 DN2 DN1 DN0 DEC VDD VSS

* ---- sampling switches -------------------------------------------------------
* buf_4 and inv_4 drive the four gates of both switches with sharp edges
xbuf_samp   s      SAMP   VDD VSS sg13g2_buf_4
xinv_samp   sb     s      VDD VSS sg13g2_inv_4
xswitch_p   VINP   topp   s  sb VDD VSS sar_tgsw
xswitch_n   VINN   topn   s  sb VDD VSS sar_tgsw

* ---- bottom-plate drive ------------------------------------------------------
xbuf_dp6    ap6    DP6    VDD VSS sg13g2_buf_1
xbuf_dp5    ap5    DP5    VDD VSS sg13g2_buf_1
xbuf_dp4    ap4    DP4    VDD VSS sg13g2_buf_1
xbuf_dp3    ap3    DP3    VDD VSS sg13g2_buf_1
xbuf_dp2    ap2    DP2    VDD VSS sg13g2_buf_1
xbuf_dp1    ap1    DP1    VDD VSS sg13g2_buf_1
xbuf_dp0    ap0    DP0    VDD VSS sg13g2_buf_1
xbuf_dn6    an6    DN6    VDD VSS sg13g2_buf_1
xbuf_dn5    an5    DN5    VDD VSS sg13g2_buf_1
xbuf_dn4    an4    DN4    VDD VSS sg13g2_buf_1
xbuf_dn3    an3    DN3    VDD VSS sg13g2_buf_1
xbuf_dn2    an2    DN2    VDD VSS sg13g2_buf_1
xbuf_dn1    an1    DN1    VDD VSS sg13g2_buf_1
xbuf_dn0    an0    DN0    VDD VSS sg13g2_buf_1

xdrv_p      ap6 ap5 ap4 ap3 ap2 ap1 ap0 bp6 bp5 bp4 bp3 bp2 bp1 bp0 VREF VSS sar_drv
xdrv_n      an6 an5 an4 an3 an2 an1 an0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 VREF VSS sar_drv

* ---- capacitor array ---------------------------------------------------------
xcdac       topp topn bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn6 bn5 bn4 bn3 bn2 bn1 bn0 VSS sar_cdac

* ---- comparator and clock gate -----------------------------------------------
* CLKC = CLK or not CMPEN; CMPEN moves only while CLK is high, so no glitch
xbuf_cmpen  cmpen_buf  CMPEN  VDD VSS sg13g2_buf_1
xbuf_trim2  ntrim2_buf NTRIM2 VDD VSS sg13g2_buf_1
xbuf_trim1  ntrim1_buf NTRIM1 VDD VSS sg13g2_buf_1
xbuf_trim0  ntrim0_buf NTRIM0 VDD VSS sg13g2_buf_1
xgate       clkc   CLK    cmpen_buf VDD VSS sg13g2_nand2b_1
xcomp       clkc   ntrim2_buf ntrim1_buf ntrim0_buf topp topn q qb VDD VSS sar_comp

* The kit's Magic extraction gives n-wells no capacitance, so the n-well of
* each comparator input's RC is estimated here (9 fF a side).
xwell_p     topp   VSS    cparasitic C=9f
xwell_n     topn   VSS    cparasitic C=9f

* QB carries a matching load, so the latch sees equal capacitance
xbuf_dec    DEC    q      VDD VSS sg13g2_buf_1
xbuf_decb   decb   qb     VDD VSS sg13g2_buf_1

.ends sar_analog
