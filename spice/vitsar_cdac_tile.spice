* Drawn test tile of the CDAC: four bit plates of six units under one top plate.

.subckt vitsar_cdac_tile X P0 P1 P2 P3
XC0_0 X P0 cap_cmim w=1.5u l=1.5u
XC0_1 X P0 cap_cmim w=1.5u l=1.5u
XC0_2 X P0 cap_cmim w=1.5u l=1.5u
XC0_3 X P0 cap_cmim w=1.5u l=1.5u
XC0_4 X P0 cap_cmim w=1.5u l=1.5u
XC0_5 X P0 cap_cmim w=1.5u l=1.5u
XC1_0 X P1 cap_cmim w=1.5u l=1.5u
XC1_1 X P1 cap_cmim w=1.5u l=1.5u
XC1_2 X P1 cap_cmim w=1.5u l=1.5u
XC1_3 X P1 cap_cmim w=1.5u l=1.5u
XC1_4 X P1 cap_cmim w=1.5u l=1.5u
XC1_5 X P1 cap_cmim w=1.5u l=1.5u
XC2_0 X P2 cap_cmim w=1.5u l=1.5u
XC2_1 X P2 cap_cmim w=1.5u l=1.5u
XC2_2 X P2 cap_cmim w=1.5u l=1.5u
XC2_3 X P2 cap_cmim w=1.5u l=1.5u
XC2_4 X P2 cap_cmim w=1.5u l=1.5u
XC2_5 X P2 cap_cmim w=1.5u l=1.5u
XC3_0 X P3 cap_cmim w=1.5u l=1.5u
XC3_1 X P3 cap_cmim w=1.5u l=1.5u
XC3_2 X P3 cap_cmim w=1.5u l=1.5u
XC3_3 X P3 cap_cmim w=1.5u l=1.5u
XC3_4 X P3 cap_cmim w=1.5u l=1.5u
XC3_5 X P3 cap_cmim w=1.5u l=1.5u
.ends vitsar_cdac_tile
