.subckt vitsar_analog VINP VINN VREF VDD VSS sample settle track dac_enable
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 strobe enable compare_p compare_n enable_late

* SWITCH DRIVERS
xswp sample settle track ONP ONBP SEP SEBP TKP TKBP VDD VSS vitsar_switch_driver
xswn sample settle track ONN ONBN SEN SEBN TKN TKBN VDD VSS vitsar_switch_driver

* SAMPLER CORE
xsampler VINP VINN XP XN VCM
+ PP9 PP8 PP7 PP6 PP5 PP4 PP3 PP2 PP1 PP0 PPD
+ PN9 PN8 PN7 PN6 PN5 PN4 PN3 PN2 PN1 PN0 PND
+ ONP ONBP SEP SEBP TKP TKBP ONN ONBN SEN SEBN TKN TKBN enable VDD VSS vitsar_sampler

* CAPACITOR ARRAYS
xcdacp XP PP9 PP8 PP7 PP6 PP5 PP4 PP3 PP2 PP1 PP0 PPD VSS vitsar_cdac
xcdacn XN PN9 PN8 PN7 PN6 PN5 PN4 PN3 PN2 PN1 PN0 PND VSS vitsar_cdac

* DELAYED ENABLE
* enable_late falls once the boosted gates of the sampler are discharged. Only
* then do the drivers force the midscale pattern, the sequencer reset its
* plate pattern and VCM fall, so no plate moves under a boosted gate.
xdelay enable enable_late VDD VSS vitsar_enable_delay

* CDAC DRIVERS
* The N-side driver of each bit takes its data from the P-side driver's
* complement output, so the two plates always take opposite levels. The ties
* hold the midscale pattern in sleep.
xdacp9 dac9 DB9 dac_enable enable_late enable_late VDD PP9 VREF VDD VSS vitsar_dac_driver
xdacn9 DB9 DBN9 dac_enable enable_late enable_late VSS PN9 VREF VDD VSS vitsar_dac_driver
xdacp8 dac8 DB8 dac_enable enable_late enable_late VSS PP8 VREF VDD VSS vitsar_dac_driver
xdacn8 DB8 DBN8 dac_enable enable_late enable_late VDD PN8 VREF VDD VSS vitsar_dac_driver
xdacp7 dac7 DB7 dac_enable enable_late enable_late VSS PP7 VREF VDD VSS vitsar_dac_driver
xdacn7 DB7 DBN7 dac_enable enable_late enable_late VDD PN7 VREF VDD VSS vitsar_dac_driver
xdacp6 dac6 DB6 dac_enable enable_late enable_late VSS PP6 VREF VDD VSS vitsar_dac_driver
xdacn6 DB6 DBN6 dac_enable enable_late enable_late VDD PN6 VREF VDD VSS vitsar_dac_driver
xdacp5 dac5 DB5 dac_enable enable_late enable_late VSS PP5 VREF VDD VSS vitsar_dac_driver
xdacn5 DB5 DBN5 dac_enable enable_late enable_late VDD PN5 VREF VDD VSS vitsar_dac_driver
xdacp4 dac4 DB4 dac_enable enable_late enable_late VSS PP4 VREF VDD VSS vitsar_dac_driver
xdacn4 DB4 DBN4 dac_enable enable_late enable_late VDD PN4 VREF VDD VSS vitsar_dac_driver
xdacp3 dac3 DB3 dac_enable enable_late enable_late VSS PP3 VREF VDD VSS vitsar_dac_driver
xdacn3 DB3 DBN3 dac_enable enable_late enable_late VDD PN3 VREF VDD VSS vitsar_dac_driver
xdacp2 dac2 DB2 dac_enable enable_late enable_late VSS PP2 VREF VDD VSS vitsar_dac_driver
xdacn2 DB2 DBN2 dac_enable enable_late enable_late VDD PN2 VREF VDD VSS vitsar_dac_driver
xdacp1 dac1 DB1 dac_enable enable_late enable_late VSS PP1 VREF VDD VSS vitsar_dac_driver
xdacn1 DB1 DBN1 dac_enable enable_late enable_late VDD PN1 VREF VDD VSS vitsar_dac_driver
xdacp0 dac0 DB0 dac_enable enable_late enable_late VSS PP0 VREF VDD VSS vitsar_dac_driver
xdacn0 DB0 DBN0 dac_enable enable_late enable_late VDD PN0 VREF VDD VSS vitsar_dac_driver
xdacpd VSS DBPD dac_enable enable_late enable_late VSS PPD VREF VDD VSS vitsar_dac_driver
xdacnd VSS DBND dac_enable enable_late enable_late VSS PND VREF VDD VSS vitsar_dac_driver

* COMPARATOR
xcomp XP XN strobe compare_p compare_n VDD VSS vitsar_comparator

* COMMON MODE
xvcm VREF enable_late VCM VDD VSS vitsar_vcm

.ends vitsar_analog
