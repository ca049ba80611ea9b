* SEQUENCER AS RTL
* The sequencer's RTL runs through d_cosim and Verilator (bench/seq_cosim.v) where a bench moves
* the supplies for tens of microseconds with VCCD held, because there the standard-cell netlist
* took more than 90% of the run. The wake-up, supply and function benches keep the netlist.
* Inputs switch at VCCD/2, and each output swings in 1 ns behind 2 kohm, about a unit-drive cell.
* The bridges list the buses from the most significant bit, as bench/seq_cosim.v reads them.
.subckt gurbq_seq_rtl CLK RST_N EN BIAS_OK TRIM0 TRIM1 TRIM2 RUN READY CODE0 CODE1 CODE2 CODE3 CODE4 VCCD VSS
.model seq_in adc_bridge(in_low = {vccd/2} in_high = {vccd/2})
.model seq_out dac_bridge(out_low = 0 out_high = {vccd} t_rise = 1n t_fall = 1n)
.model seq_logic d_cosim simulation = "$ROOT/build/seq/cosim/seq_cosim.so"
AIN [CLK RST_N EN BIAS_OK TRIM2 TRIM1 TRIM0] [clk_d rst_n_d en_d bias_ok_d trim2_d trim1_d trim0_d] seq_in
ASEQ [clk_d rst_n_d en_d bias_ok_d trim2_d trim1_d trim0_d] [run_d ready_d code4_d code3_d code2_d code1_d code0_d] seq_logic
AOUT [run_d ready_d code4_d code3_d code2_d code1_d code0_d]
+ [run_drive ready_drive code4_drive code3_drive code2_drive code1_drive code0_drive] seq_out
RRUN run_drive RUN 2k
RREADY ready_drive READY 2k
RCODE0 code0_drive CODE0 2k
RCODE1 code1_drive CODE1 2k
RCODE2 code2_drive CODE2 2k
RCODE3 code3_drive CODE3 2k
RCODE4 code4_drive CODE4 2k
.ends gurbq_seq_rtl
