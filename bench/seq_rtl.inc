* SEQUENCER AS RTL
* The sequencer's RTL through d_cosim and Verilator (bench/seq_cosim.v), for benches that clock it for tens of
* microseconds on a held VCCD, where its standard-cell netlist takes more than 90% of the run.
* Benches that read the VCCD current or clock the sequencer across the corners keep the netlist.
* The ports match gurbq_seq's netlist. Inputs switch at VCCD/2 and outputs take 1 ns to swing.
.subckt gurbq_seq_rtl CLK RST_N EN BIAS_OK RUN READY VCCD VSS
.model seq_in adc_bridge(in_low = {vccd/2} in_high = {vccd/2})
.model seq_out dac_bridge(out_low = 0 out_high = {vccd} t_rise = 1n t_fall = 1n)
.model seq_logic d_cosim simulation = "$ROOT/build/seq/cosim/seq_cosim.so"
AIN [CLK RST_N EN BIAS_OK] [clk_d rst_n_d en_d bias_ok_d] seq_in
ASEQ [clk_d rst_n_d en_d bias_ok_d] [run_d ready_d] seq_logic
AOUT [run_d ready_d] [RUN READY] seq_out
.ends gurbq_seq_rtl
