v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=X}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VCM}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=ON}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=ONB}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.15u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ON}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=mid_n}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {X side; width sets the final settling at ss -40 C, 0.15 um for on/leak ratio} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN2 l=0.2u w=1.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=mid_n}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ON}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=VCM}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VSS}
T {VCM side; 0.2 um conducts better at 0.58 V drive than minimum length} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP1 l=0.5u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=X}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ONB}
C {lab_pin.sym} 1020 -30 0 1 {name=l11 lab=mid_p}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDD}
T {pulls X down from above VCM where the NMOS saturates; long for on/leak} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP2 l=0.5u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 30 0 1 {name=l13 lab=mid_p}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ONB}
C {lab_pin.sym} 1520 -30 0 1 {name=l15 lab=VCM}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VDD}
T {stacked so the off path sees reverse gate drive} 1440 50 0 0 0.2 0.2 {}
