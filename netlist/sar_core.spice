* sar_core.spice    core of the SAR ADC: array, switches, reset, comparator
* ---------------------------------------------------------------------------
* The comparator sees VCM on its inp and top on its inn: after sampling,
* top lies below VCM when VIN exceeds the DAC level, so COMP is high then.
* Bottom-plate nets are named bot_* because SPICE does not tell MAIN6 from
* main6.

.subckt sar_core VDD VSS VREF VCM VIN SAMPLE_TOP SAMPLE MAIN6 MAIN5 MAIN4 MAIN3
+ MAIN2 MAIN1 MAIN0 SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD CLK COMP

* array
Xarray bot_main6 bot_main5 bot_main4 bot_main3 bot_main2 bot_main1 bot_main0 bot_maind
+ bot_sub6 bot_sub5 bot_sub4 bot_sub3 bot_sub2 bot_sub1 bot_sub0 bot_subd top VSS cdac

* bottom-plate switches
Xswitches bot_main6 bot_main5 bot_main4 bot_main3 bot_main2 bot_main1 bot_main0 bot_maind
+ bot_sub6 bot_sub5 bot_sub4 bot_sub3 bot_sub2 bot_sub1 bot_sub0 bot_subd
+ MAIN6 MAIN5 MAIN4 MAIN3 MAIN2 MAIN1 MAIN0 SUB6 SUB5 SUB4 SUB3 SUB2 SUB1 SUB0 SUBD
+ VREF VSS VIN SAMPLE VDD bp_row

* top-plate reset
Xreset top VCM SAMPLE_TOP VDD VSS top_reset

* comparator
Xcomparator VCM top CLK COMP COMPB VDD VSS comparator

.ends
