v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 220 -30 460 -30 {lab=IN}
N 220 30 460 30 {lab=OUT}
T {------------------------------------------------------------
sar_tgsw.sch  top-plate sampling transmission gate
------------------------------------------------------------} -200 -260 0 0 0.3 0.3 {}
T {Widths are set by tracking at ss, 1.08 V, -20 C near 0.5 V, where both
devices are weak. Half these widths gave about 12 kOhm on there, so the
switch is near 6 kOhm, and 1 kOhm plus the switch into 4.6 pF leaves about
9.6 time constants in 312 ns. They are kept no wider because the off gate
leaks about 3.2 nA into the floating top plate at ff, 85 C, 1.08 V with
0.9 V across it (0.027 LSB8 in 250 ns). The off gate loads OUT with about
11.6 fF at tt, which the CDAC counts in Cp.} -200 160 0 0 0.25 0.25 {}
T {NMOS pass device} 240 -60 0 0 0.2 0.2 {}
T {PMOS pass device, twice the
NMOS width for its lower mobility} 480 -60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -160 -140 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -160 -110 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -160 -80 0 0 {name=p3 lab=S}
C {devices/ipin.sym} -160 -50 0 0 {name=p4 lab=SB}
C {devices/iopin.sym} -160 -20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -160 10 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 460 30 0 0 {name=l7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
