v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -680 -250 -680 -280 {lab=INP}
N -680 -280 -680 -300 {lab=INP}
N -680 -300 -820 -300 {lab=INP}
N -680 -220 -680 -200 {lab=g2a}
N -680 -200 -540 -200 {lab=g2a}
N -500 -230 -500 -250 {lab=ya}
N -500 -250 -320 -250 {lab=ya}
N -500 -200 -400 -200 {lab=VSS}
N -500 -170 -500 -130 {lab=s2}
N -500 -130 0 -130 {lab=s2}
N -680 -10 -680 -40 {lab=INP}
N -680 -40 -680 -60 {lab=INP}
N -680 -60 -820 -60 {lab=INP}
N -680 20 -680 40 {lab=g1a}
N -680 40 -540 40 {lab=g1a}
N -500 10 -500 -10 {lab=ya}
N -500 -10 -320 -10 {lab=ya}
N -500 40 -400 40 {lab=VSS}
N -500 70 -500 110 {lab=s1}
N -500 110 0 110 {lab=s1}
N -680 230 -680 200 {lab=INP}
N -680 200 -680 180 {lab=INP}
N -680 180 -820 180 {lab=INP}
N -680 260 -680 280 {lab=g0a}
N -680 280 -540 280 {lab=g0a}
N -500 250 -500 230 {lab=ya}
N -500 230 -320 230 {lab=ya}
N -500 280 -400 280 {lab=VSS}
N -500 310 -500 350 {lab=s0}
N -500 350 0 350 {lab=s0}
N -680 470 -680 440 {lab=INP}
N -680 440 -680 420 {lab=INP}
N -680 420 -820 420 {lab=INP}
N -680 500 -680 520 {lab=ga}
N -680 520 -540 520 {lab=ga}
N -500 490 -500 470 {lab=ya}
N -500 470 -320 470 {lab=ya}
N -500 520 -400 520 {lab=VSS}
N -500 550 -500 590 {lab=tail}
N -500 590 -180 590 {lab=tail}
N -180 590 0 590 {lab=tail}
N -820 -300 -820 -60 {lab=INP}
N -820 -60 -820 180 {lab=INP}
N -820 180 -820 420 {lab=INP}
N -820 420 -820 460 {lab=INP}
N -820 460 -880 460 {lab=INP}
N -320 -380 -320 -250 {lab=ya}
N -320 -250 -320 -10 {lab=ya}
N -320 -10 -320 230 {lab=ya}
N -320 230 -320 470 {lab=ya}
N -320 -420 -320 -380 {lab=ya}
N -320 -450 -220 -450 {lab=VSS}
N -320 -750 -320 -720 {lab=outa}
N -320 -720 -320 -700 {lab=outa}
N -320 -700 -320 -650 {lab=outa}
N -320 -590 -320 -540 {lab=xa}
N -320 -540 -320 -480 {lab=xa}
N -320 -780 -320 -810 {lab=VDD}
N -320 -810 -320 -830 {lab=VDD}
N -320 -620 -390 -620 {lab=VSS}
N -280 -780 -280 -680 {lab=outb}
N -280 -680 -280 -620 {lab=outb}
N -560 -750 -560 -780 {lab=VDD}
N -560 -780 -560 -800 {lab=VDD}
N -560 -720 -560 -700 {lab=outa}
N -560 -700 -320 -700 {lab=outa}
N -560 -590 -560 -620 {lab=VDD}
N -560 -620 -560 -640 {lab=VDD}
N -560 -560 -560 -540 {lab=xa}
N -560 -540 -320 -540 {lab=xa}
N -560 -430 -560 -460 {lab=VDD}
N -560 -460 -560 -480 {lab=VDD}
N -560 -400 -560 -380 {lab=ya}
N -560 -380 -320 -380 {lab=ya}
N 680 -250 680 -280 {lab=INN}
N 680 -280 680 -300 {lab=INN}
N 680 -300 820 -300 {lab=INN}
N 680 -220 680 -200 {lab=g2b}
N 680 -200 540 -200 {lab=g2b}
N 500 -230 500 -250 {lab=yb}
N 500 -250 320 -250 {lab=yb}
N 500 -200 400 -200 {lab=VSS}
N 500 -170 500 -130 {lab=s2}
N 500 -130 120 -130 {lab=s2}
N 120 -130 0 -130 {lab=s2}
N 680 -10 680 -40 {lab=INN}
N 680 -40 680 -60 {lab=INN}
N 680 -60 820 -60 {lab=INN}
N 680 20 680 40 {lab=g1b}
N 680 40 540 40 {lab=g1b}
N 500 10 500 -10 {lab=yb}
N 500 -10 320 -10 {lab=yb}
N 500 40 400 40 {lab=VSS}
N 500 70 500 110 {lab=s1}
N 500 110 120 110 {lab=s1}
N 120 110 0 110 {lab=s1}
N 680 230 680 200 {lab=INN}
N 680 200 680 180 {lab=INN}
N 680 180 820 180 {lab=INN}
N 680 260 680 280 {lab=g0b}
N 680 280 540 280 {lab=g0b}
N 500 250 500 230 {lab=yb}
N 500 230 320 230 {lab=yb}
N 500 280 400 280 {lab=VSS}
N 500 310 500 350 {lab=s0}
N 500 350 120 350 {lab=s0}
N 120 350 0 350 {lab=s0}
N 680 470 680 440 {lab=INN}
N 680 440 680 420 {lab=INN}
N 680 420 820 420 {lab=INN}
N 680 500 680 520 {lab=gb}
N 680 520 540 520 {lab=gb}
N 500 490 500 470 {lab=yb}
N 500 470 320 470 {lab=yb}
N 500 520 400 520 {lab=VSS}
N 500 550 500 590 {lab=tail}
N 500 590 0 590 {lab=tail}
N 820 -300 820 -60 {lab=INN}
N 820 -60 820 180 {lab=INN}
N 820 180 820 420 {lab=INN}
N 820 420 820 460 {lab=INN}
N 820 460 880 460 {lab=INN}
N 320 -380 320 -250 {lab=yb}
N 320 -250 320 -10 {lab=yb}
N 320 -10 320 230 {lab=yb}
N 320 230 320 470 {lab=yb}
N 320 -420 320 -380 {lab=yb}
N 320 -450 220 -450 {lab=VSS}
N 320 -750 320 -700 {lab=outb}
N 320 -700 320 -680 {lab=outb}
N 320 -680 320 -650 {lab=outb}
N 320 -590 320 -540 {lab=xb}
N 320 -540 320 -480 {lab=xb}
N 320 -780 320 -810 {lab=VDD}
N 320 -810 320 -830 {lab=VDD}
N 320 -620 390 -620 {lab=VSS}
N 280 -780 280 -720 {lab=outa}
N 280 -720 280 -620 {lab=outa}
N 560 -750 560 -780 {lab=VDD}
N 560 -780 560 -800 {lab=VDD}
N 560 -720 560 -700 {lab=outb}
N 560 -700 320 -700 {lab=outb}
N 560 -590 560 -620 {lab=VDD}
N 560 -620 560 -640 {lab=VDD}
N 560 -560 560 -540 {lab=xb}
N 560 -540 320 -540 {lab=xb}
N 560 -430 560 -460 {lab=VDD}
N 560 -460 560 -480 {lab=VDD}
N 560 -400 560 -380 {lab=yb}
N 560 -380 320 -380 {lab=yb}
N -320 -720 280 -720 {lab=outa}
N 320 -680 -280 -680 {lab=outb}
N 120 -150 120 -130 {lab=s2}
N 0 -130 0 -110 {lab=s2}
N 120 -180 150 -180 {lab=VDD}
N 120 -210 120 -230 {lab=hold}
N 0 -80 100 -80 {lab=VSS}
N 0 -50 0 -30 {lab=tail}
N 0 -30 -180 -30 {lab=tail}
N 120 90 120 110 {lab=s1}
N 0 110 0 130 {lab=s1}
N 120 60 150 60 {lab=VDD}
N 120 30 120 10 {lab=hold}
N 0 160 100 160 {lab=VSS}
N 0 190 0 210 {lab=tail}
N 0 210 -180 210 {lab=tail}
N 120 330 120 350 {lab=s0}
N 0 350 0 370 {lab=s0}
N 120 300 150 300 {lab=VDD}
N 120 270 120 250 {lab=hold}
N 0 400 100 400 {lab=VSS}
N 0 430 0 450 {lab=tail}
N 0 450 -180 450 {lab=tail}
N 0 590 0 610 {lab=tail}
N 120 -390 120 -410 {lab=VDD}
N 120 -330 120 -310 {lab=hold}
N 120 -360 150 -360 {lab=VDD}
N 0 640 0 670 {lab=VSS}
N 0 670 0 690 {lab=VSS}
N -180 -30 -180 210 {lab=tail}
N -180 210 -180 450 {lab=tail}
N -180 450 -180 590 {lab=tail}
N -1120 540 -1140 540 {lab=CLKC}
N -1140 540 -1140 600 {lab=CLKC}
N -1140 600 -1140 660 {lab=CLKC}
N -1140 660 -1120 660 {lab=CLKC}
N -1080 570 -1080 600 {lab=clkb}
N -1080 600 -1080 630 {lab=clkb}
N -1080 540 -1080 510 {lab=VDD}
N -1080 660 -1080 690 {lab=VSS}
N -1080 510 -1080 490 {lab=VDD}
N -1080 690 -1080 710 {lab=VSS}
N -1220 600 -1140 600 {lab=CLKC}
N -1080 600 -1000 600 {lab=clkb}
N -560 -700 -680 -700 {lab=outa}
N -680 -700 -680 -880 {lab=outa}
N -680 -880 700 -880 {lab=outa}
N 700 -880 700 -800 {lab=outa}
N 700 -800 860 -800 {lab=outa}
N 560 -700 740 -700 {lab=outb}
N 740 -700 740 -360 {lab=outb}
N 740 -360 860 -360 {lab=outb}
N 880 -860 860 -860 {lab=outa}
N 860 -860 860 -800 {lab=outa}
N 860 -800 860 -740 {lab=outa}
N 860 -740 880 -740 {lab=outa}
N 920 -830 920 -800 {lab=ia}
N 920 -800 920 -770 {lab=ia}
N 920 -860 920 -890 {lab=VDD}
N 920 -740 920 -710 {lab=VSS}
N 920 -890 920 -910 {lab=VDD}
N 920 -710 920 -690 {lab=VSS}
N 1120 -860 1100 -860 {lab=ia}
N 1100 -860 1100 -800 {lab=ia}
N 1100 -800 1100 -740 {lab=ia}
N 1100 -740 1120 -740 {lab=ia}
N 1160 -830 1160 -800 {lab=sa}
N 1160 -800 1160 -770 {lab=sa}
N 1160 -860 1160 -890 {lab=VDD}
N 1160 -740 1160 -710 {lab=VSS}
N 1160 -890 1160 -910 {lab=VDD}
N 1160 -710 1160 -690 {lab=VSS}
N 880 -420 860 -420 {lab=outb}
N 860 -420 860 -360 {lab=outb}
N 860 -360 860 -300 {lab=outb}
N 860 -300 880 -300 {lab=outb}
N 920 -390 920 -360 {lab=ib}
N 920 -360 920 -330 {lab=ib}
N 920 -420 920 -450 {lab=VDD}
N 920 -300 920 -270 {lab=VSS}
N 920 -450 920 -470 {lab=VDD}
N 920 -270 920 -250 {lab=VSS}
N 1120 -420 1100 -420 {lab=ib}
N 1100 -420 1100 -360 {lab=ib}
N 1100 -360 1100 -300 {lab=ib}
N 1100 -300 1120 -300 {lab=ib}
N 1160 -390 1160 -360 {lab=sb}
N 1160 -360 1160 -330 {lab=sb}
N 1160 -420 1160 -450 {lab=VDD}
N 1160 -300 1160 -270 {lab=VSS}
N 1160 -450 1160 -470 {lab=VDD}
N 1160 -270 1160 -250 {lab=VSS}
N 920 -800 1100 -800 {lab=ia}
N 920 -360 1100 -360 {lab=ib}
N 1360 -860 1360 -890 {lab=VDD}
N 1360 -890 1360 -910 {lab=VDD}
N 1620 -860 1620 -890 {lab=VDD}
N 1620 -890 1620 -910 {lab=VDD}
N 1360 -620 1360 -590 {lab=VSS}
N 1360 -590 1360 -570 {lab=VSS}
N 1360 -740 1460 -740 {lab=VSS}
N 1320 -860 1300 -860 {lab=sa}
N 1300 -860 1300 -800 {lab=sa}
N 1300 -800 1300 -740 {lab=sa}
N 1300 -740 1320 -740 {lab=sa}
N 1160 -800 1300 -800 {lab=sa}
N 1360 -830 1360 -800 {lab=Q}
N 1360 -800 1360 -770 {lab=Q}
N 1360 -800 1490 -800 {lab=Q}
N 1490 -800 1620 -800 {lab=Q}
N 1620 -800 1620 -830 {lab=Q}
N 1360 -710 1360 -650 {lab=qs}
N 1660 -860 1720 -860 {lab=QB}
N 1720 -860 1720 -620 {lab=QB}
N 1720 -620 1400 -620 {lab=QB}
N 1360 -420 1360 -450 {lab=VDD}
N 1360 -450 1360 -470 {lab=VDD}
N 1620 -420 1620 -450 {lab=VDD}
N 1620 -450 1620 -470 {lab=VDD}
N 1360 -180 1360 -150 {lab=VSS}
N 1360 -150 1360 -130 {lab=VSS}
N 1360 -300 1460 -300 {lab=VSS}
N 1320 -420 1300 -420 {lab=sb}
N 1300 -420 1300 -360 {lab=sb}
N 1300 -360 1300 -300 {lab=sb}
N 1300 -300 1320 -300 {lab=sb}
N 1160 -360 1300 -360 {lab=sb}
N 1360 -390 1360 -360 {lab=QB}
N 1360 -360 1360 -330 {lab=QB}
N 1360 -360 1490 -360 {lab=QB}
N 1490 -360 1620 -360 {lab=QB}
N 1620 -360 1620 -390 {lab=QB}
N 1360 -270 1360 -210 {lab=qbs}
N 1660 -420 1720 -420 {lab=Q}
N 1720 -420 1720 -180 {lab=Q}
N 1720 -180 1400 -180 {lab=Q}
N 1490 -800 1490 -950 {lab=Q}
N 1490 -950 1780 -950 {lab=Q}
N 1780 -950 1880 -950 {lab=Q}
N 1780 -950 1780 -420 {lab=Q}
N 1780 -420 1720 -420 {lab=Q}
N 1490 -360 1490 -520 {lab=QB}
N 1490 -520 1720 -520 {lab=QB}
N 1720 -520 1720 -620 {lab=QB}
N 1720 -520 1880 -520 {lab=QB}
T {------------------------------------------------------------
sar_comp.sch  trimmed StrongARM comparator with NAND SR latch
------------------------------------------------------------} -1260 -1120 0 0 0.3 0.3 {}
T {clock inverter
Sized for sharp clkb edges at the tail and reset switches.} -1260 745 0 0 0.2 0.2 {}
T {tail switch
Wide so the pair source stays within 30 mV of VSS and the
overdrive comes from the input common mode, not from VDD.} 130 615 0 0 0.2 0.2 {}
T {input RC
The PMOS channel (0.2 to 0.6 MOhm) and the pair gate set
the noise near kT/C. A longer channel loads the gate and the
top plate with its own capacitance, so 0.5 um is the shortest
that keeps the pole below the integration bandwidth at ss_cold.
The n-well sits on the input, so no supply couples into the
gate. Every branch has its own pair of these, sized alike.} -1260 -160 0 0 0.2 0.2 {}
T {trim branch 2 (NTRIM2)
noise step 1.30 to 1.36 over the corners} 1000 -225 0 0 0.2 0.2 {}
T {trim branch 1 (NTRIM1)
noise step 1.11 to 1.17, about branch 0 squared} 1000 15 0 0 0.2 0.2 {}
T {trim branch 0 (NTRIM0)
1.0 um long for a noise step of 1.08 to 1.11;
at 1.5 um the drawn cell's step was 1.02 at ff_hot
and the step from setting 3 to 4 reached 1.15} 1000 255 0 0 0.2 0.2 {}
T {base pair
0.4 um wide: at 0.3 um the drawn cell took 15.5 ns to decide
at 1 mV, setting 0, 0.50 V, ss_cold, over the 15 ns budget.
The gate area sets the noise at setting 0 (0.385 LSB8 at ss_cold).} 1000 495 0 0 0.2 0.2 {}
T {branch enable and pull-up
ME0 to ME2 are wide so their drop does not degenerate the branch.
MU0 to MU2 charge a disabled branch source to VDD through MH,
which conducts during reset only. A source held at VDD through the
decision fed the branch backwards into ya and yb once they fell
(12.6 uW at setting 0), and a source left floating for good moved
the threshold with supply through its leakage. MH is minimal,
since it recharges about 35 fF well inside the reset phase.} -220 760 0 0 0.2 0.2 {}
T {cascodes, gates on VDD
They keep the X-node swing off the pair gates (Miller load,
kickback). Wide so the pair stays saturated at 0.98 V, ss_cold.} -280 -400 0 0 0.2 0.2 {}
T {latch
M3 and M4 are large for an offset sigma near 7 mV, which the
pre-gain of about 4 divides. Their change with common mode sets
how far decisions 1 to 4 sit from decision 8.} -260 -640 0 0 0.2 0.2 {}
T {reset switches
Without MR5 and MR6, ya and yb were reset only through the
cascode and kept 2 mV of the last decision (0.5 mV of memory).} -1100 -640 0 0 0.2 0.2 {}
T {output inverters
MIA and MIB put a light load on outa and outb. MJA and MJB
drive the SR latch, and the second stage keeps the latch
state off outa and outb. MJA1 and MJB1 only restore sa and sb
during reset, so they are as narrow as MJA2 and MJB2.} 880 -660 0 0 0.2 0.2 {}
T {NAND SR latch
It holds through reset, while sa and sb rest high.
sa low sets Q. Every device is 0.3 um wide: sa or sb
falls on every decision and Q and QB swing on every flip,
and at 0.6 um their gates and drains cost 2.6 fJ more a decision.} 1300 -90 0 0 0.2 0.2 {}
C {devices/ipin.sym} -1220 600 0 0 {name=p1 lab=CLKC}
C {devices/ipin.sym} -1100 -900 0 0 {name=p2 lab=NTRIM2}
C {devices/ipin.sym} -1100 -860 0 0 {name=p3 lab=NTRIM1}
C {devices/ipin.sym} -1100 -820 0 0 {name=p4 lab=NTRIM0}
C {devices/ipin.sym} -880 460 0 0 {name=p5 lab=INP}
C {devices/ipin.sym} 880 460 2 0 {name=p6 lab=INN}
C {devices/opin.sym} 1880 -950 0 0 {name=p7 lab=Q}
C {devices/opin.sym} 1880 -520 0 0 {name=p8 lab=QB}
C {devices/iopin.sym} -1120 -760 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -1120 -720 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -1100 540 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} -1080 490 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1000 600 0 1 {name=l2 sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_nmos.sym} -1100 660 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} -1080 710 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 640 0 0 {name=MT l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {devices/lab_pin.sym} -40 640 0 0 {name=l4 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 0 690 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -250 590 0 1 {name=l6 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 470 0 0 {name=MPA l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -720 470 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 470 0 1 {name=MPB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 720 470 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 520 0 0 {name=M1 l=0.2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_wire.sym} -600 520 0 0 {name=l9 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} -400 520 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 1 {name=M2 l=0.2u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {devices/lab_wire.sym} 600 520 0 1 {name=l11 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 400 520 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 230 0 0 {name=MP0A l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -720 230 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 230 0 1 {name=MP0B l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 720 230 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 280 0 0 {name=M10 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_wire.sym} -600 280 0 0 {name=l15 sig_type=std_logic lab=g0a}
C {devices/lab_pin.sym} -400 280 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 280 0 1 {name=M20 l=1.0u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_wire.sym} 600 280 0 1 {name=l17 sig_type=std_logic lab=g0b}
C {devices/lab_pin.sym} 400 280 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=MU0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 80 300 0 0 {name=l19 sig_type=std_logic lab=NTRIM0}
C {devices/lab_pin.sym} 120 250 0 1 {name=l20 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 150 300 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 400 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 400 0 0 {name=ME0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -40 400 0 0 {name=l22 sig_type=std_logic lab=NTRIM0}
C {devices/lab_wire.sym} -250 350 0 1 {name=l23 sig_type=std_logic lab=s0}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -10 0 0 {name=MP1A l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -720 -10 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -10 0 1 {name=MP1B l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 720 -10 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 40 0 0 {name=M11 l=0.7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_wire.sym} -600 40 0 0 {name=l26 sig_type=std_logic lab=g1a}
C {devices/lab_pin.sym} -400 40 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 1 {name=M21 l=0.7u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_wire.sym} 600 40 0 1 {name=l28 sig_type=std_logic lab=g1b}
C {devices/lab_pin.sym} 400 40 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 60 0 0 {name=MU1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 80 60 0 0 {name=l30 sig_type=std_logic lab=NTRIM1}
C {devices/lab_pin.sym} 120 10 0 1 {name=l31 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 150 60 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 160 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 160 0 0 {name=ME1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -40 160 0 0 {name=l33 sig_type=std_logic lab=NTRIM1}
C {devices/lab_wire.sym} -250 110 0 1 {name=l34 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -250 0 0 {name=MP2A l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -720 -250 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 1 {name=MP2B l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -200 0 0 {name=M12 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_wire.sym} -600 -200 0 0 {name=l37 sig_type=std_logic lab=g2a}
C {devices/lab_pin.sym} -400 -200 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 1 {name=M22 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_wire.sym} 600 -200 0 1 {name=l39 sig_type=std_logic lab=g2b}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -180 0 0 {name=MU2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 80 -180 0 0 {name=l41 sig_type=std_logic lab=NTRIM2}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l42 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 150 -180 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -80 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -80 0 0 {name=ME2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l44 sig_type=std_logic lab=NTRIM2}
C {devices/lab_wire.sym} -250 -130 0 1 {name=l45 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -450 0 0 {name=MC1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_wire.sym} -320 -320 0 1 {name=l46 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} -360 -450 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -220 -450 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} -320 -510 0 1 {name=l49 sig_type=std_logic lab=xa}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -450 0 1 {name=MC2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_wire.sym} 320 -320 0 0 {name=l50 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 360 -450 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 320 -510 0 0 {name=l53 sig_type=std_logic lab=xb}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -620 0 1 {name=M3 l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} -390 -620 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -620 0 0 {name=M4 l=0.4u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {devices/lab_pin.sym} 390 -620 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 200 -680 0 0 {name=l56 sig_type=std_logic lab=outb}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -780 0 1 {name=M5 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} -320 -830 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -200 -720 0 1 {name=l58 sig_type=std_logic lab=outa}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -780 0 0 {name=M6 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 320 -830 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -590 0 0 {name=MR1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -560 -640 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -600 -590 0 0 {name=l61 sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -590 0 1 {name=MR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 560 -640 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -590 0 1 {name=l63 sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -430 0 0 {name=MR5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -560 -480 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -600 -430 0 0 {name=l65 sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -430 0 1 {name=MR6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 560 -480 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l67 sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -750 0 0 {name=MR3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} -560 -800 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -600 -750 0 0 {name=l69 sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -750 0 1 {name=MR4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 560 -800 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 -750 0 1 {name=l71 sig_type=std_logic lab=clkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -860 0 0 {name=MIA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 -910 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -740 0 0 {name=MIA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 920 -690 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -420 0 0 {name=MIB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=MIB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -860 0 0 {name=MJA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1160 -910 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1040 -800 0 0 {name=l77 sig_type=std_logic lab=ia}
C {devices/lab_wire.sym} 1240 -800 0 0 {name=l78 sig_type=std_logic lab=sa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -740 0 0 {name=MJA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1160 -690 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -420 0 0 {name=MJB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1160 -470 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1040 -360 0 0 {name=l81 sig_type=std_logic lab=ib}
C {devices/lab_wire.sym} 1240 -360 0 0 {name=l82 sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -300 0 0 {name=MJB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -860 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1360 -910 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -860 0 1 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1620 -910 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -740 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1460 -740 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1360 -680 0 1 {name=l87 sig_type=std_logic lab=qs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -620 0 1 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1360 -570 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -420 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1360 -470 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -420 0 1 {name=MS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -300 0 0 {name=MS7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1360 -240 0 1 {name=l92 sig_type=std_logic lab=qbs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -180 0 1 {name=MS8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1360 -130 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -360 0 0 {name=MH l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l94 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -310 0 1 {name=l96 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 150 -360 0 1 {name=l97 sig_type=std_logic lab=VDD}
