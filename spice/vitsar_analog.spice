.subckt vitsar_analog VINP VINN VREF VDD VSS sample settle track dac_enable
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 strobe enable compare_p compare_n enable_late

* SWITCH DRIVERS
xswp sample settle track ONP ONBP SEP SEBP TKP TKBP VDD VSS vitsar_switch_driver
xswn sample settle track ONN ONBN SEN SEBN TKN TKBN VDD VSS vitsar_switch_driver

* SAMPLER CORE
* The sequencer's reset lowers track and settle with enable, so G and the
* settle gate fall through their normal hold paths at once. The sampler's own
* power-down (Cb held discharged, X tied to VCM) waits for enable_late, so the
* bootstrap's hold pull-down is still returned to VSS at that track fall.
xsampler VINP VINN XP XN VCM VB
+ PP9 PP8 PP7 PP6 PP5 PP4 PP3 PP2 PP1 PP0 PPD
+ PN9 PN8 PN7 PN6 PN5 PN4 PN3 PN2 PN1 PN0 PND
+ ONP ONBP SEP SEBP TKP TKBP ONN ONBN SEN SEBN TKN TKBN enable_late VDD VSS vitsar_sampler

* CAPACITOR ARRAYS
xcdacp XP PP9 PP8 PP7 PP6 PP5 PP4 PP3 PP2 PP1 PP0 PPD VSS vitsar_cdac
xcdacn XN PN9 PN8 PN7 PN6 PN5 PN4 PN3 PN2 PN1 PN0 PND VSS vitsar_cdac

* DELAYED ENABLE
* enable_late falls once the boosted gates of the sampler are discharged. Only
* then does the sequencer reset its plate pattern to midscale and VCM fall, so
* no plate moves under a boosted gate.
xdelay enable enable_late VDD VSS vitsar_enable_delay

* CDAC DRIVERS
* Each driver's output devices scale with its plate, so that every plate
* moves with the same time constant and X moves straight to its new level.
* The N-side driver of each bit takes its data from the P-side driver's
* complement output, so the two plates always take opposite levels. While
* enable_late is low the sequencer holds the midscale pattern on dac with
* dac_enable high, so the drivers keep the plates on it in sleep.
xdacp9 dac9 DB9 dac_enable PP9 VREF VDD VSS vitsar_dac_driver scale=1
xdacn9 DB9 DBN9 dac_enable PN9 VREF VDD VSS vitsar_dac_driver scale=1
xdacp8 dac8 DB8 dac_enable PP8 VREF VDD VSS vitsar_dac_driver scale=0.5
xdacn8 DB8 DBN8 dac_enable PN8 VREF VDD VSS vitsar_dac_driver scale=0.5
xdacp7 dac7 DB7 dac_enable PP7 VREF VDD VSS vitsar_dac_driver scale=0.25
xdacn7 DB7 DBN7 dac_enable PN7 VREF VDD VSS vitsar_dac_driver scale=0.25
xdacp6 dac6 DB6 dac_enable PP6 VREF VDD VSS vitsar_dac_driver scale=0.125
xdacn6 DB6 DBN6 dac_enable PN6 VREF VDD VSS vitsar_dac_driver scale=0.125
xdacp5 dac5 DB5 dac_enable PP5 VREF VDD VSS vitsar_dac_driver scale=0.0625
xdacn5 DB5 DBN5 dac_enable PN5 VREF VDD VSS vitsar_dac_driver scale=0.0625
xdacp4 dac4 DB4 dac_enable PP4 VREF VDD VSS vitsar_dac_driver scale=0.03125
xdacn4 DB4 DBN4 dac_enable PN4 VREF VDD VSS vitsar_dac_driver scale=0.03125
xdacp3 dac3 DB3 dac_enable PP3 VREF VDD VSS vitsar_dac_driver scale=0.015625
xdacn3 DB3 DBN3 dac_enable PN3 VREF VDD VSS vitsar_dac_driver scale=0.015625
xdacp2 dac2 DB2 dac_enable PP2 VREF VDD VSS vitsar_dac_driver scale=0.0078125
xdacn2 DB2 DBN2 dac_enable PN2 VREF VDD VSS vitsar_dac_driver scale=0.0078125
xdacp1 dac1 DB1 dac_enable PP1 VREF VDD VSS vitsar_dac_driver scale=0.00390625
xdacn1 DB1 DBN1 dac_enable PN1 VREF VDD VSS vitsar_dac_driver scale=0.00390625
xdacp0 dac0 DB0 dac_enable PP0 VREF VDD VSS vitsar_dac_driver scale=0.00195312
xdacn0 DB0 DBN0 dac_enable PN0 VREF VDD VSS vitsar_dac_driver scale=0.00195312
xdacpd VSS DBPD dac_enable PPD VREF VDD VSS vitsar_dac_driver scale=0.00195312
xdacnd VSS DBND dac_enable PND VREF VDD VSS vitsar_dac_driver scale=0.00195312

* COMPARATOR
xcomp XP XN strobe compare_p compare_n VDD VSS vitsar_comparator

* COMMON MODE
xvcm VREF enable_late VCM VB VDD VSS vitsar_vcm

.ends vitsar_analog
