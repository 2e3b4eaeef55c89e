.include hamix_bias.sp
.include hamix_core.sp
.include hamix_lonet.sp
.include hamix_trimdac.sp
.include hamix_comp.sp
.include hamix_ifamp.sp

.model hamix_cal_logic d_cosim simulation="$ROOT/build/cosim/hamix_cal_cosim.so"
.model hamix_logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
.model hamix_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

.subckt hamix VDD VSS IREF RFP RFN VRFCM LOP LON IFP IFN IFAP IFAN CLK RST_N CAL_EN IFA_EN CAL_DONE CAL_SAT TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* analog
xbias VDD VSS IREF VBN VBP VBPC VRFCM VLOCM hamix_bias
xcore VDD VSS RFP RFN LOGP LOGN IFP IFN VBN hamix_core
xlonet LOP LON LOGP LOGN VLOCM VSS hamix_lonet
xtrimdac VDD VSS VBP VBPC IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 hamix_trimdac
xcomp VDD VSS IFP IFN IFAP IFAN COMPARE_CLOCK SWAP IFA_EN RST_N COMPARE hamix_comp
xifamp VDD VSS IFP IFN IFAP IFAN VBN IFA_EN hamix_ifamp

* calibration logic
alogic_in [CLK RST_N CAL_EN IFA_EN COMPARE] [clk_d rst_n_d cal_en_d ifa_en_d compare_d] hamix_logic_in
alogic [clk_d rst_n_d cal_en_d ifa_en_d compare_d] [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d swap_d compare_clock_d cal_done_d cal_sat_d] hamix_cal_logic
alogic_out [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d swap_d compare_clock_d cal_done_d cal_sat_d] [TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SWAP COMPARE_CLOCK CAL_DONE CAL_SAT] hamix_logic_out
.ends hamix
