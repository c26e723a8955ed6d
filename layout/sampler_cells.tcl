# DEVICES OF ONE SIDE
# group name type w l drain gate source body, as in the schematics; the inner
# nets of the bottom-plate switch take an s in front, to keep them apart from
# the bootstrap's
set bottom_devices {
    {switch_well SMP1  pmos 0.65 0.3  VCM           ONB          X             swell}
    {settle_vdd  SMPW  pmos 0.3  0.13 swell         ON           VDD           VDD}
    {settle_vdd  SMGP1 pmos 0.3  0.13 shelp         ONB          VDD           VDD}
    {settle_vdd  SMGP2 pmos 0.3  0.13 shelp         senable_i    VDD           VDD}
    {settle_vdd  SMGK  pmos 0.15 0.13 shelp_mid     senable_i    shelp         VDD}
    {settle_vdd  SM4H  pmos 0.15 0.13 scascode      shold_late   VDD           VDD}
    {settle_vdd  SMEP  pmos 0.3  0.13 senable_b     enable       VDD           VDD}
    {settle_vdd  SMIP  pmos 0.3  0.13 senable_i     senable_b    VDD           VDD}
    {settle_vdd  SMOP1 pmos 0.3  0.13 sson_mid      senable_b    VDD           VDD}
    {settle_vdd  SMOP2 pmos 0.3  0.13 sson          SEB          sson_mid      VDD}
    {settle_vdd  SMHP1 pmos 0.3  0.13 shold_early   sson         searly_high   VDD}
    {settle_vdd  SMHP2 pmos 0.3  0.13 shold_early   senable_i    searly_high   VDD}
    {settle_vdd  SMHRP pmos 0.15 1.0  searly_high   VSS          VDD           VDD}
    {settle_vdd  SMLR  pmos 0.3  2.0  slate_high    VSS          VDD           VDD}
    {settle_vdd  SMLP1 pmos 0.15 0.13 shold_late    SE           slate_high    VDD}
    {settle_vdd  SMLP2 pmos 0.15 0.13 shold_late    senable_i    slate_high    VDD}
    {settle_y    SM3   pmos 0.15 0.13 sSY           sSG          VDD           sSY}
    {settle_y    SM6   pmos 0.3  0.13 sSG           sm6_gate     sSY           sSY}
    {settle_y    SM6U  pmos 0.15 0.13 sm6_gate      sSG          sSY           sSY}
    {switch_n    SMNW  nmos 0.3  0.13 swell         ON           VCM           VSS}
    {switch_n    SMH1  nmos 0.15 0.13 X             shelp        shelp_a       VSS}
    {switch_n    SMH2  nmos 0.15 0.13 shelp_a       shelp        shelp_b       VSS}
    {switch_n    SMH3  nmos 0.15 0.13 shelp_b       shelp        VCM           VSS}
    {switch_n    SMS1  nmos 0.15 0.13 X             sSG          sstack_a      VSS}
    {switch_n    SMS2  nmos 0.15 0.13 sstack_a      sSG          sstack_b      VSS}
    {switch_n    SMS3  nmos 0.15 0.13 sstack_b      sSG          VCM           VSS}
    {settle_n    SMGN1 nmos 0.3  0.13 shelp         ONB          shelp_mid     VSS}
    {settle_n    SMGN2 nmos 0.3  0.13 shelp_mid     senable_i    VSS           VSS}
    {settle_n    SM5   nmos 0.15 0.13 sm6_gate      sson         sSB           VSS}
    {settle_n    SM7   nmos 0.15 0.13 sm6_gate      sSG          sSB           VSS}
    {settle_n    SM8   nmos 0.3  0.13 sSB           sSG          VB            VSS}
    {settle_n    SM9   nmos 1.5  0.13 sSB           shold_early  VSS           VSS}
    {settle_n    SM4C  nmos 0.3  0.13 sSG           VDD          scascode      VSS}
    {settle_n    SM4   nmos 0.15 0.13 scascode      shold_late   VSS           VSS}
    {settle_n    SMEN  nmos 0.15 0.13 senable_b     enable       VSS           VSS}
    {settle_n    SMIN  nmos 0.15 0.13 senable_i     senable_b    VSS           VSS}
    {settle_n    SMON1 nmos 0.15 0.13 sson          SEB          VSS           VSS}
    {settle_n    SMON2 nmos 0.15 0.13 sson          senable_b    VSS           VSS}
    {settle_n    SMHN1 nmos 0.15 0.13 shold_early   sson         searly_mid    VSS}
    {settle_n    SMHN2 nmos 0.15 0.13 searly_mid    senable_i    searly_low    VSS}
    {settle_n    SMHR  nmos 0.3  4.0  searly_low    VDD          VSS           VSS}
    {settle_n    SMLN1 nmos 0.3  0.13 shold_late    SE           slate_mid     VSS}
    {settle_n    SMLN2 nmos 0.3  0.13 slate_mid     senable_i    VSS           VSS}
}

set boot_devices {
    {boot_vdd    M4H  pmos 0.5  0.13 cascode       hold_late    VDD             VDD}
    {boot_vdd    MKP  pmos 0.15 0.13 hold_early    TK           VDD             VDD}
    {boot_vdd    MHR  pmos 0.15 2.0  late_mid      VSS          VDD             VDD}
    {boot_vdd    MHP  pmos 0.15 0.13 hold_late     TK           late_mid        VDD}
    {boot_vdd    MEP  pmos 0.3  0.13 enable_b      enable       VDD             VDD}
    {boot_vdd    MLR  pmos 0.15 4.0  late_enable_mid VSS        VDD             VDD}
    {boot_vdd    MLP  pmos 0.15 0.13 enable_late   enable_b     late_enable_mid VDD}
    {boot_vdd    MDE  pmos 0.15 4.0  bottom        enable_late  pullup_mid      VDD}
    {boot_vdd    MDG  pmos 0.15 0.13 pullup_mid    G            VDD             VDD}
    {boost_y     M6U  pmos 0.15 0.8  m6_gate       G            Y               Y}
    {boost_y     M3   pmos 1.0  0.13 Y             G            VDD             Y}
    {boost_y     M6   pmos 1.0  0.13 G             m6_gate      Y               Y}
    {boot_n      M4C  nmos 1.0  0.13 G             VDD          cascode         VSS}
    {boot_n      M7   nmos 0.5  0.13 m6_gate       G            bottom          VSS}
    {boot_n      M8   nmos 0.3  0.13 VIN           G            bottom          VSS}
    {boot_n      MS9  nmos 4.0  0.13 VIN           G            PL9             VSS}
    {boot_n      MS8  nmos 2.0  0.13 VIN           G            PL8             VSS}
    {boot_n      MS7  nmos 1.0  0.13 VIN           G            PL7             VSS}
    {boot_n      MS6  nmos 0.5  0.13 VIN           G            PL6             VSS}
    {boot_n      MS5  nmos 0.25 0.13 VIN           G            PL5             VSS}
    {boot_n      MS4  nmos 0.15 0.13 VIN           G            PL4             VSS}
    {boot_n      MS3  nmos 0.15 0.13 VIN           G            PL3             VSS}
    {boot_n      MS2  nmos 0.15 0.13 VIN           G            PL2             VSS}
    {boot_n      MS1  nmos 0.15 0.13 VIN           G            PL1             VSS}
    {boot_n      MS0  nmos 0.15 0.13 VIN           G            PL0             VSS}
    {boot_n      MSD  nmos 0.15 0.13 VIN           G            PLD             VSS}
    {boot_n      M5   nmos 0.15 0.4  m6_gate       TK           bottom          VSS}
    {boot_n      M9   nmos 1.0  0.13 bottom        TKB          pulldown_mid    VSS}
    {boot_n      M9K  nmos 2.0  0.13 bottom        hold_early   pulldown_mid    VSS}
    {boot_n      M9E  nmos 4.0  0.13 pulldown_mid  enable_late  VSS             VSS}
    {boot_n      M4   nmos 1.0  0.13 cascode       hold_late    VSS             VSS}
    {boot_n      MKN  nmos 0.15 0.13 hold_early    TK           early_mid       VSS}
    {boot_n      MKR  nmos 0.15 2.0  early_mid     VDD          VSS             VSS}
    {boot_n      MHN  nmos 0.15 0.13 hold_late     TK           VSS             VSS}
    {boot_n      MEN  nmos 0.15 0.13 enable_b      enable       VSS             VSS}
    {boot_n      MLN  nmos 0.15 0.13 enable_late   enable_b     VSS             VSS}
}

# name w l top bottom
set bottom_caps {
    {SCGM  1.5  1.5 shelp_mid    VSS}
    {SCHELP 2.0  2.0 shelp       VSS}
    {SCB  14.0 14.0 sSY          sSB}
    {SCM6  1.5  1.5 sm6_gate     sSY}
    {SCEB  2.0  2.0 senable_b    VSS}
    {SCSM  1.5  1.5 sson_mid     VDD}
    {SCSON  2.0  2.0 sson         VSS}
    {SCEM  1.5  1.5 searly_mid   VSS}
    {SCHE  2.8  2.8 shold_early  VSS}
    {SCLM  1.5  1.5 slate_mid    VSS}
    {SCHL  2.8  2.8 shold_late   VSS}
}

set boot_caps {
    {CB  10.0 10.0 Y          bottom}
    {CM6  2.5  2.5 m6_gate    Y}
    {CHE  3.0  3.0 hold_early VSS}
    {CHL  2.0  2.0 hold_late  VSS}
    {CPU  3.0  3.0 pullup_mid VDD}
    {CEB  2.0  2.0 enable_b   VSS}
}

# rows of one side, from the top: cell, devices, capacitors and the nets
# that run to the axis
set rows {
    vitsar_sampler_boot   boot_devices   boot_caps   {VDD VSS enable}
    vitsar_sampler_switch bottom_devices bottom_caps {VDD VSS VCM VB enable}
}

# PORTS
# pin, net, channel; @ stands for the side; each is labelled in the first row
# that holds its net
set side_ports {
    VIN@ VIN top   TK@ TK bottom   TKB@ TKB bottom
    X@ X top   ON@ ON bottom   ONB@ ONB bottom   SE@ SE bottom   SEB@ SEB bottom
}
set shared_ports {VDD top VSS top VCM top VB top enable bottom}
