v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 120 -70 120 70 {lab=Y6}
N 80 -100 80 100 {lab=A6}
N 420 -70 420 70 {lab=Y5}
N 380 -100 380 100 {lab=A5}
N 720 -70 720 70 {lab=Y4}
N 680 -100 680 100 {lab=A4}
N 1020 -70 1020 70 {lab=Y3}
N 980 -100 980 100 {lab=A3}
N 1320 -70 1320 70 {lab=Y2}
N 1280 -100 1280 100 {lab=A2}
N 1620 -70 1620 70 {lab=Y1}
N 1580 -100 1580 100 {lab=A1}
N 1920 -70 1920 70 {lab=Y0}
N 1880 -100 1880 100 {lab=A0}
T {------------------------------------------------------------
sar_drv.sch  CDAC bottom-plate drivers on the VREF rail
------------------------------------------------------------} -200 -460 0 0 0.3 0.3 {}
T {Each width follows the capacitance that its bottom plate sees, 2^k Cu in series
with the rest of the array (32 Cu for bit 6, 1 Cu for bit 0), so every bit settles
with about the same time constant. The gates swing to 1.2 V while the sources sit
at VREF, which keeps the PMOS off by 0.3 V when A is high. Each PMOS is twice its
NMOS because it has only 0.9 V of drive and restores plates kicked by other bits.} -200 -340 0 0 0.25 0.25 {}
C {devices/ipin.sym} -160 -160 0 0 {name=p1 lab=A6}
C {devices/ipin.sym} -160 -130 0 0 {name=p2 lab=A5}
C {devices/ipin.sym} -160 -100 0 0 {name=p3 lab=A4}
C {devices/ipin.sym} -160 -70 0 0 {name=p4 lab=A3}
C {devices/ipin.sym} -160 -40 0 0 {name=p5 lab=A2}
C {devices/ipin.sym} -160 -10 0 0 {name=p6 lab=A1}
C {devices/ipin.sym} -160 20 0 0 {name=p7 lab=A0}
C {devices/opin.sym} -100 -160 0 0 {name=p8 lab=Y6}
C {devices/opin.sym} -100 -130 0 0 {name=p9 lab=Y5}
C {devices/opin.sym} -100 -100 0 0 {name=p10 lab=Y4}
C {devices/opin.sym} -100 -70 0 0 {name=p11 lab=Y3}
C {devices/opin.sym} -100 -40 0 0 {name=p12 lab=Y2}
C {devices/opin.sym} -100 -10 0 0 {name=p13 lab=Y1}
C {devices/opin.sym} -100 20 0 0 {name=p14 lab=Y0}
C {devices/iopin.sym} -160 80 0 0 {name=p15 lab=VREF}
C {devices/iopin.sym} -160 110 0 0 {name=p16 lab=VSS}
T {bit 6
32 Cu load, the MSB step, doubled
for 0.59 pF of extracted plate wiring} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -100 0 0 {name=MP6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {devices/lab_pin.sym} 120 -130 0 0 {name=lps6 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 80 -100 0 0 {name=lpg6 sig_type=std_logic lab=A6}
C {devices/lab_pin.sym} 120 -70 0 0 {name=lpd6 sig_type=std_logic lab=Y6}
C {devices/lab_pin.sym} 120 -100 0 1 {name=lpb6 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MN6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {devices/lab_pin.sym} 120 70 0 0 {name=lnd6 sig_type=std_logic lab=Y6}
C {devices/lab_pin.sym} 80 100 0 0 {name=lng6 sig_type=std_logic lab=A6}
C {devices/lab_pin.sym} 120 130 0 0 {name=lns6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 100 0 1 {name=lnb6 sig_type=std_logic lab=VSS}
T {bit 5
24 Cu load, doubled
for 0.50 pF of extracted plate wiring} 360 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {devices/lab_pin.sym} 420 -130 0 0 {name=lps5 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 380 -100 0 0 {name=lpg5 sig_type=std_logic lab=A5}
C {devices/lab_pin.sym} 420 -70 0 0 {name=lpd5 sig_type=std_logic lab=Y5}
C {devices/lab_pin.sym} 420 -100 0 1 {name=lpb5 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {devices/lab_pin.sym} 420 70 0 0 {name=lnd5 sig_type=std_logic lab=Y5}
C {devices/lab_pin.sym} 380 100 0 0 {name=lng5 sig_type=std_logic lab=A5}
C {devices/lab_pin.sym} 420 130 0 0 {name=lns5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=lnb5 sig_type=std_logic lab=VSS}
T {bit 4
14 Cu load} 660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=MP4 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.612p ad=0.612p ps=4.28u pd=4.28u}
C {devices/lab_pin.sym} 720 -130 0 0 {name=lps4 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 680 -100 0 0 {name=lpg4 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} 720 -70 0 0 {name=lpd4 sig_type=std_logic lab=Y4}
C {devices/lab_pin.sym} 720 -100 0 1 {name=lpb4 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MN4 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.306p ad=0.306p ps=2.48u pd=2.48u}
C {devices/lab_pin.sym} 720 70 0 0 {name=lnd4 sig_type=std_logic lab=Y4}
C {devices/lab_pin.sym} 680 100 0 0 {name=lng4 sig_type=std_logic lab=A4}
C {devices/lab_pin.sym} 720 130 0 0 {name=lns4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 100 0 1 {name=lnb4 sig_type=std_logic lab=VSS}
T {bit 3
7.5 Cu load} 960 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=lps3 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 980 -100 0 0 {name=lpg3 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=lpd3 sig_type=std_logic lab=Y3}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=lpb3 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1020 70 0 0 {name=lnd3 sig_type=std_logic lab=Y3}
C {devices/lab_pin.sym} 980 100 0 0 {name=lng3 sig_type=std_logic lab=A3}
C {devices/lab_pin.sym} 1020 130 0 0 {name=lns3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 1 {name=lnb3 sig_type=std_logic lab=VSS}
T {bit 2
3.9 Cu load} 1260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=lps2 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=lpg2 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=lpd2 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=lpb2 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MN2 l=0.13u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.085p ad=0.085p ps=1.18u pd=1.18u}
C {devices/lab_pin.sym} 1320 70 0 0 {name=lnd2 sig_type=std_logic lab=Y2}
C {devices/lab_pin.sym} 1280 100 0 0 {name=lng2 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1320 130 0 0 {name=lns2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 100 0 1 {name=lnb2 sig_type=std_logic lab=VSS}
T {bit 1
2 Cu load, minimum width} 1560 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=lps1 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=lpg1 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=lpd1 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=lpb1 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1620 70 0 0 {name=lnd1 sig_type=std_logic lab=Y1}
C {devices/lab_pin.sym} 1580 100 0 0 {name=lng1 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1620 130 0 0 {name=lns1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 100 0 1 {name=lnb1 sig_type=std_logic lab=VSS}
T {bit 0
1 Cu load, minimum width} 1860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=MP0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=lps0 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=lpg0 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=lpd0 sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=lpb0 sig_type=std_logic lab=VREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {devices/lab_pin.sym} 1920 70 0 0 {name=lnd0 sig_type=std_logic lab=Y0}
C {devices/lab_pin.sym} 1880 100 0 0 {name=lng0 sig_type=std_logic lab=A0}
C {devices/lab_pin.sym} 1920 130 0 0 {name=lns0 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 100 0 1 {name=lnb0 sig_type=std_logic lab=VSS}
