v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VREF}
C {ipin.sym} -400 -380 0 0 {name=p2 lab=enable}
C {opin.sym} -400 -360 0 0 {name=p3 lab=VCM}
C {opin.sym} -400 -350 0 0 {name=p6 lab=VB}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {0.3u: enb inverter, static loads} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=enable}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {0.15u: enb inverter} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPE l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=VREF}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=top}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDD}
T {1u/0.5u: a few kOhm against 1 MOhm and the 2 MOhm of VB. Gate at VDD is above its VREF source, so it is firmly off in sleep} 1060 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 0 0 0 {name=R1 w=0.5e-6 l=38.025e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l13 lab=top}
C {lab_pin.sym} 1500 30 0 1 {name=l14 lab=r1}
T {rhigh 0.5u wide, 1 MOhm in all: 1 uA from VREF, so VCM settles in about 9 us after enable. The upper four are 0.45 and the lower four 0.55 of the length, so VCM sits at 0.55 VREF and a full-scale sample leaves the low top plate 0.10 V above VSS, where the off paths of the bottom-plate switch leak a third as much as at 0.05 V} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 250 0 0 {name=R2 w=0.5e-6 l=38.025e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 220 0 1 {name=l15 lab=r1}
C {lab_pin.sym} 0 280 0 1 {name=l16 lab=r2}
T {see R1} 60 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 250 0 0 {name=R3 w=0.5e-6 l=38.025e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 220 0 1 {name=l17 lab=r2}
C {lab_pin.sym} 500 280 0 1 {name=l18 lab=r3}
T {see R1} 560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 250 0 0 {name=R4 w=0.5e-6 l=38.025e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 220 0 1 {name=l19 lab=r3}
C {lab_pin.sym} 1000 280 0 1 {name=l20 lab=VCM}
T {see R1} 1060 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 250 0 0 {name=R5 w=0.5e-6 l=46.475e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 220 0 1 {name=l21 lab=VCM}
C {lab_pin.sym} 1500 280 0 1 {name=l22 lab=r5}
T {see R1} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 500 0 0 {name=R6 w=0.5e-6 l=46.475e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l23 lab=r5}
C {lab_pin.sym} 0 530 0 1 {name=l24 lab=r6}
T {see R1} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 500 0 0 {name=R7 w=0.5e-6 l=46.475e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 470 0 1 {name=l25 lab=r6}
C {lab_pin.sym} 500 530 0 1 {name=l26 lab=r7}
T {see R1} 560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 500 0 0 {name=R8 w=0.5e-6 l=46.475e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 470 0 1 {name=l27 lab=r7}
C {lab_pin.sym} 1000 530 0 1 {name=l28 lab=VSS}
T {see R1} 1060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=CD1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 1 {name=l29 lab=VCM}
C {lab_pin.sym} 1500 530 0 1 {name=l30 lab=VSS}
T {40.0u square, about 2.40 pF: VCM decoupling against the kicks of X} 1560 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=CD2 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 1 {name=l31 lab=VCM}
C {lab_pin.sym} 0 780 0 1 {name=l32 lab=VSS}
T {40.0u square, about 2.40 pF: VCM decoupling against the kicks of X} 60 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=MNC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 520 720 0 1 {name=l33 lab=VCM}
C {lab_pin.sym} 480 750 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 520 780 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 520 750 0 1 {name=l36 lab=VSS}
T {0.5u/0.5u: holds VCM at VSS in sleep, and X with it through the helper path of the bottom-plate switch} 560 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=CWVCM model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l53 lab=VCM}
C {lab_pin.sym} 1000 1030 0 1 {name=l54 lab=VSS}
T {VCM route to both bottom-plate switches, about 200 um} 1060 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=CT model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l55 lab=top}
C {lab_pin.sym} 1500 1030 0 1 {name=l56 lab=VSS}
T {6u square, about 55 fF: holds top against the gate edge of MPE, which kicked it 0.2 V past the rails} 1560 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 3000 0 0 {name=RB1 w=0.5e-6 l=76.05e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 1 {name=l300 lab=top}
C {lab_pin.sym} 0 3030 0 1 {name=l301 lab=b1}
T {rhigh 0.5u wide, 2 MOhm in all, divided as VCM: VB at 0.55 VREF for the settle boost of the bottom-plate switches, 0.5 uA} 60 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 3000 0 0 {name=RB2 w=0.5e-6 l=76.05e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 2970 0 1 {name=l302 lab=b1}
C {lab_pin.sym} 500 3030 0 1 {name=l303 lab=b2}
T {see RB1} 560 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 3000 0 0 {name=RB3 w=0.5e-6 l=76.05e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 2970 0 1 {name=l304 lab=b2}
C {lab_pin.sym} 1000 3030 0 1 {name=l305 lab=b3}
T {see RB1} 1060 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 3000 0 0 {name=RB4 w=0.5e-6 l=76.05e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2970 0 1 {name=l306 lab=b3}
C {lab_pin.sym} 1500 3030 0 1 {name=l307 lab=VB}
T {see RB1} 1560 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 3250 0 0 {name=RB5 w=0.5e-6 l=92.95e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3220 0 1 {name=l308 lab=VB}
C {lab_pin.sym} 0 3280 0 1 {name=l309 lab=b5}
T {see RB1} 60 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 500 3250 0 0 {name=RB6 w=0.5e-6 l=92.95e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 3220 0 1 {name=l310 lab=b5}
C {lab_pin.sym} 500 3280 0 1 {name=l311 lab=b6}
T {see RB1} 560 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 3250 0 0 {name=RB7 w=0.5e-6 l=92.95e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 3220 0 1 {name=l312 lab=b6}
C {lab_pin.sym} 1000 3280 0 1 {name=l313 lab=b7}
T {see RB1} 1060 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 3250 0 0 {name=RB8 w=0.5e-6 l=92.95e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 3220 0 1 {name=l314 lab=b7}
C {lab_pin.sym} 1500 3280 0 1 {name=l315 lab=VSS}
T {see RB1} 1560 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3500 0 0 {name=CVB model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3470 0 1 {name=l316 lab=VB}
C {lab_pin.sym} 0 3530 0 1 {name=l317 lab=VSS}
T {40.0u square, about 2.40 pF: holds VB against the charge that the settle boosts take at cycle 1, so none of it comes from VCM} 60 3540 0 0 0.2 0.2 {}
