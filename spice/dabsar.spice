* ------------------------------------------------------------------------------
* dabsar.spice  converter top: analog core and synthesised logic
* ------------------------------------------------------------------------------

.include sar_analog.spice
.include ../build/syn/sar_ctrl.spice

.subckt dabsar VINP VINN VREF CLK RST_N NTRIM2 NTRIM1 NTRIM0
+ CODE10_9 CODE10_8 CODE10_7 CODE10_6 CODE10_5 CODE10_4 CODE10_3 CODE10_2 CODE10_1 CODE10_0
+ CODE8_7 CODE8_6 CODE8_5 CODE8_4 CODE8_3 CODE8_2 CODE8_1 CODE8_0 VALID VDD VSS

xanalog VINP VINN VREF CLK samp cmpen NTRIM2 NTRIM1 NTRIM0 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec VDD VSS sar_analog

xlogic  CLK RST_N dec samp cmpen dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ CODE10_9 CODE10_8 CODE10_7 CODE10_6 CODE10_5 CODE10_4 CODE10_3 CODE10_2 CODE10_1 CODE10_0
+ CODE8_7 CODE8_6 CODE8_5 CODE8_4 CODE8_3 CODE8_2 CODE8_1 CODE8_0 VALID VDD VSS sar_ctrl

.ends dabsar
