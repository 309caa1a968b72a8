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
devices are weak and the NMOS carries most of the current. The NMOS is drawn
as two fingers of 5 um, because fingers of 2.5 um tracked about ten times
worse than one wide device (narrow-width effect) into the 8.5 pF top plate.
The PMOS keeps four fingers of 2.5 um, as a wider PMOS adds to Cp and helps
little at mid-rail. The off gate leaks into the floating top plate at ff,
85 C, 1.08 V, and its junctions and overlap load OUT, which the CDAC counts
in Cp. Both ng values follow the layout (layout/sar_tgsw.tcl).} -200 160 0 0 0.25 0.25 {}
T {NMOS pass device, 2 x 5 um} 240 -60 0 0 0.2 0.2 {}
T {PMOS pass device, 4 x 2.5 um} 480 -60 0 0 0.2 0.2 {}
C {devices/ipin.sym} -160 -140 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -160 -110 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -160 -80 0 0 {name=p3 lab=S}
C {devices/ipin.sym} -160 -50 0 0 {name=p4 lab=SB}
C {devices/iopin.sym} -160 -20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -160 10 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.85p ad=2.35p ps=21.54u pd=10.94u}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=M2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.1p ad=2.35p ps=17.48u pd=11.88u}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 460 30 0 0 {name=l7 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
