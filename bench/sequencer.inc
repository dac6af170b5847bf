.subckt blevreg_seq_aon clk rst_n pd bok cmp en ss_rel pg vaon vss

* INPUT BRIDGES
* One mid-rail threshold, as a CMOS input has. A band between in_low and in_high
* reaches Icarus as x, and 0-x-1 counts as two rising clock edges.
ain [clk rst_n pd bok cmp] [clk_d rst_n_d pd_d bok_d cmp_d] seq_adc
.model seq_adc adc_bridge in_low={0.5*vaon} in_high={0.5*vaon} rise_delay=1n fall_delay=1n

* RTL
* Icarus hands d_cosim the inputs, then the outputs, each in declaration order:
* d_in = [clk rst_n pd bok cmp], d_out = [en ss_rel pg].
* The output delay must exceed the decks' largest time step (20 ns). An output that
* Icarus makes more than one delay before the end of an accepted step makes d_cosim
* cut the step back to a breakpoint; if ngspice then rejects that shorter step, it
* retries at a time that Icarus has already passed, and ngspice reports a time
* reversal in the Icarus shim.
aseq [clk_d rst_n_d pd_d bok_d cmp_d] [en_d ss_rel_d pg_d] null seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/blevreg_seq.vvp"] delay=25n

* OUTPUT BRIDGES
* flop output edge into the buffers
aout [en_d ss_rel_d pg_d] [en_int ss_rel_int pg_int] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vaon} out_undef={0.5*vaon} t_rise=2n t_fall=2n

* OUTPUT BUFFERS
* en and ss_rel drive the vin-side shifters, pg the pin
xbuf_en en_int vss vss vaon vaon en sky130_fd_sc_hd__buf_2
xbuf_ss_rel ss_rel_int vss vss vaon vaon ss_rel sky130_fd_sc_hd__buf_2
xbuf_pg pg_int vss vss vaon vaon pg sky130_fd_sc_hd__buf_2

* WIRE LOADS
* routes to the shifters
cw_en en vss 15f
cw_ss_rel ss_rel vss 15f
* route to the pin
cw_pg pg vss 20f

.ends
