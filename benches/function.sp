function: lanes 0 and 7 in both modes at +20 and -20 ps after power-down release, with the sequencer
* ----------------------------------------------------------------------------
* function.sp    whole detector and sequencer, lanes 0 and 7, both modes
* ----------------------------------------------------------------------------

.include harness.inc
.include ../cells/skew_core.spice
.include ../cells/measureskew.spice
.include function_probes.inc

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

* the stock flow's synthesised netlist on the kit's cell models (make sequencer)
aseq_in  [strobe pd lead sel2 sel1 sel0 flip] [d_strobe d_pd d_lead d_sel2 d_sel1 d_sel0 d_flip] seq_in
aseq     [d_strobe d_pd d_lead d_sel2 d_sel1 d_sel0 d_flip]
+        [d_ready d_vote d_valid d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] seq
aseq_out [d_ready d_vote d_valid d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+        [ready vote vote_valid count5 count4 count3 count2 count1 count0] seq_out

* bridge and simulator delays are set, because they default to 1 ns
.model seq_in  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model seq     d_cosim (simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"] delay=10p)
.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* count in units
bcount count 0 v='(32*v(count5)+16*v(count4)+8*v(count3)+4*v(count2)+2*v(count1)+v(count0))/vdd'

.save v(ready) v(vote) v(vote_valid) v(count)

* pins, controls, reads, timing figures and the transient
.include function_stimulus.inc

.end
