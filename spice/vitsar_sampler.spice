.subckt vitsar_sampler VINP VINN XP XN VCM VB
+ PP9 PP8 PP7 PP6 PP5 PP4 PP3 PP2 PP1 PP0 PPD
+ PN9 PN8 PN7 PN6 PN5 PN4 PN3 PN2 PN1 PN0 PND
+ ONP ONBP SEP SEBP TKP TKBP ONN ONBN SEN SEBN TKN TKBN enable VDD VSS

* INPUT SWITCHES
xbootp VINP TKP TKBP enable PP9 PP8 PP7 PP6 PP5 PP4 PP3 PP2 PP1 PP0 PPD VDD VSS vitsar_bootstrap
xbootn VINN TKN TKBN enable PN9 PN8 PN7 PN6 PN5 PN4 PN3 PN2 PN1 PN0 PND VDD VSS vitsar_bootstrap

* BOTTOM-PLATE SWITCHES
xbotp XP VCM VB ONP ONBP SEP SEBP enable VDD VSS vitsar_bottom_switch
xbotn XN VCM VB ONN ONBN SEN SEBN enable VDD VSS vitsar_bottom_switch

.ends vitsar_sampler
