v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {sar_comp.sch  StrongARM comparator with NOR SR latch} -40 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=CLKC}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=QUIET}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -200 200 0 0 {name=p6 lab=QB}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MCKP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {clock inverter} 230 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 30 0 0 {name=l1 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MCKN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {clock inverter} 490 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 sig_type=std_logic lab=CLKC}
C {devices/lab_pin.sym} 480 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MCKP2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
T {sharp release edge for the reset switches} 750 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 740 30 0 0 {name=l9 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=MCKN2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {sharp release edge for the reset switches} 1010 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l13 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MPRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {recharges CTAIL while CLKC is high} 1270 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CTAIL model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
T {200 fF, so the tail stays above Vcm + |Vthp| at 0.50 V in the quiet mode} 1530 40 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=MTS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
T {connects the tail cap to the pair while CLKC is low} 230 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 250 0 0 {name=l23 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 180 220 0 0 {name=l24 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 220 190 0 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 220 220 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 220 0 0 {name=M1 l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
T {narrow for a small Cx (noise), long for matching} 490 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 250 0 0 {name=l27 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 440 220 0 0 {name=l28 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 480 190 0 0 {name=l29 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 480 220 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 220 0 0 {name=M2 l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
T {narrow for a small Cx (noise), long for matching} 750 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 740 250 0 0 {name=l31 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 700 220 0 0 {name=l32 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 740 190 0 0 {name=l33 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 740 220 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 220 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
T {narrow for a small Cx, short so outp and outn follow the X nodes} 1010 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l35 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 960 220 0 0 {name=l36 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1000 190 0 0 {name=l37 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 220 0 0 {name=M4 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
T {narrow for a small Cx, short so outp and outn follow the X nodes} 1270 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 250 0 0 {name=l39 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l40 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1260 190 0 0 {name=l41 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {latch nmos, minimum length for speed} 1530 260 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l43 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l44 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 440 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {latch nmos, minimum length for speed} 230 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 410 0 0 {name=l47 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 180 440 0 0 {name=l48 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 470 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 440 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 440 0 0 {name=MR1 l=0.4u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
T {clears xa in reset, long for a matched release} 490 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 410 0 0 {name=l51 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 440 440 0 0 {name=l52 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 480 470 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 440 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 440 0 0 {name=MR2 l=0.4u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
T {clears xb in reset, long for a matched release} 750 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 740 410 0 0 {name=l55 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 700 440 0 0 {name=l56 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 740 470 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 440 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 440 0 0 {name=MR3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
T {output rests low in reset} 1010 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l59 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 960 440 0 0 {name=l60 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 440 0 0 {name=MR4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
T {output rests low in reset} 1270 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 410 0 0 {name=l63 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l64 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 1260 470 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 440 0 0 {name=CQ1 model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
T {about 12 fF, four times Cx, halves the noise} 1530 480 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1500 410 0 0 {name=l67 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l68 sig_type=std_logic lab=cqa}
C {sg13g2_pr/cap_cmim.sym} 200 660 0 0 {name=CQ2 model=cap_cmim w=2.8u l=2.8u m=1 spiceprefix=X}
T {about 12 fF, four times Cx, halves the noise} 230 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 630 0 0 {name=l69 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 200 690 0 0 {name=l70 sig_type=std_logic lab=cqb}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 660 0 0 {name=MQ1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {grounds CQ1 while QUIET is high, long for matching} 490 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 630 0 0 {name=l71 sig_type=std_logic lab=cqa}
C {devices/lab_pin.sym} 440 660 0 0 {name=l72 sig_type=std_logic lab=QUIET}
C {devices/lab_pin.sym} 480 690 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 660 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 660 0 0 {name=MQ2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {grounds CQ2 while QUIET is high, long for matching} 750 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 740 630 0 0 {name=l75 sig_type=std_logic lab=cqb}
C {devices/lab_pin.sym} 700 660 0 0 {name=l76 sig_type=std_logic lab=QUIET}
C {devices/lab_pin.sym} 740 690 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 660 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 660 0 0 {name=MBP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {light load on outp} 1010 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 690 0 0 {name=l79 sig_type=std_logic lab=outpb}
C {devices/lab_pin.sym} 960 660 0 0 {name=l80 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 660 0 0 {name=MBN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {light load on outp} 1270 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 630 0 0 {name=l83 sig_type=std_logic lab=outpb}
C {devices/lab_pin.sym} 1220 660 0 0 {name=l84 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1260 690 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 660 0 0 {name=MBP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {drives the NOR latch} 1530 700 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 690 0 0 {name=l87 sig_type=std_logic lab=setp}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l88 sig_type=std_logic lab=outpb}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 660 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 880 0 0 {name=MBN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {drives the NOR latch} 230 920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 850 0 0 {name=l91 sig_type=std_logic lab=setp}
C {devices/lab_pin.sym} 180 880 0 0 {name=l92 sig_type=std_logic lab=outpb}
C {devices/lab_pin.sym} 220 910 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 880 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 880 0 0 {name=MBP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {light load on outn} 490 920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 910 0 0 {name=l95 sig_type=std_logic lab=outnb}
C {devices/lab_pin.sym} 440 880 0 0 {name=l96 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 480 850 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 880 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 880 0 0 {name=MBN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {light load on outn} 750 920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 740 850 0 0 {name=l99 sig_type=std_logic lab=outnb}
C {devices/lab_pin.sym} 700 880 0 0 {name=l100 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 740 910 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 880 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 880 0 0 {name=MBP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
T {drives the NOR latch} 1010 920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 910 0 0 {name=l103 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 960 880 0 0 {name=l104 sig_type=std_logic lab=outnb}
C {devices/lab_pin.sym} 1000 850 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 880 0 0 {name=l106 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 880 0 0 {name=MBN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {drives the NOR latch} 1270 920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 850 0 0 {name=l107 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l108 sig_type=std_logic lab=outnb}
C {devices/lab_pin.sym} 1260 910 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 880 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {NOR, clears Q} 1530 920 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 850 0 0 {name=l111 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l112 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 1520 910 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 880 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {NOR, holds Q} 230 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l115 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l116 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1100 0 0 {name=MS3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {NOR series pmos} 490 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 480 1130 0 0 {name=l119 sig_type=std_logic lab=qstack}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l120 sig_type=std_logic lab=setn}
C {devices/lab_pin.sym} 480 1070 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1100 0 0 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1100 0 0 {name=MS4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {NOR series pmos} 750 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 740 1130 0 0 {name=l123 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 700 1100 0 0 {name=l124 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l125 sig_type=std_logic lab=qstack}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1100 0 0 {name=MS5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
T {NOR, sets Q} 1010 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l127 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l128 sig_type=std_logic lab=setp}
C {devices/lab_pin.sym} 1000 1130 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 1100 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1100 0 0 {name=MS6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
T {NOR, holds QB} 1270 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1260 1070 0 0 {name=l131 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l132 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 1260 1130 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=MS7 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {NOR series pmos} 1530 1140 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l135 sig_type=std_logic lab=qbstack}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l136 sig_type=std_logic lab=setp}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l138 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1320 0 0 {name=MS8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.272p ad=0.272p ps=2.28u pd=2.28u}
T {NOR series pmos} 230 1360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 1350 0 0 {name=l139 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} 180 1320 0 0 {name=l140 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 220 1290 0 0 {name=l141 sig_type=std_logic lab=qbstack}
C {devices/lab_pin.sym} 220 1320 0 0 {name=l142 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 460 1320 0 0 {name=CW1 model=cparasitic C=0.3f spiceprefix=X}
T {route of xa} 490 1360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 1290 0 0 {name=l143 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 460 1350 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1320 0 0 {name=CW2 model=cparasitic C=0.3f spiceprefix=X}
T {route of xb} 750 1360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 720 1290 0 0 {name=l145 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 720 1350 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 980 1320 0 0 {name=CW3 model=cparasitic C=0.5f spiceprefix=X}
T {route of outp} 1010 1360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 980 1290 0 0 {name=l147 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 980 1350 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1240 1320 0 0 {name=CW4 model=cparasitic C=0.5f spiceprefix=X}
T {route of outn} 1270 1360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1240 1290 0 0 {name=l149 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1240 1350 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1500 1320 0 0 {name=CW5 model=cparasitic C=0.5f spiceprefix=X}
T {route of the pair source} 1530 1360 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1500 1290 0 0 {name=l151 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 1500 1350 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 1540 0 0 {name=CW6 model=cparasitic C=0.5f spiceprefix=X}
T {route of the tail} 230 1580 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 200 1510 0 0 {name=l153 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 200 1570 0 0 {name=l154 sig_type=std_logic lab=VSS}
