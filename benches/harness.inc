* ----------------------------------------------------------------------------
* harness.inc    detector, pin sources and capture load
* ----------------------------------------------------------------------------

* pins through the driver impedance
rdq0 s_dq0 dq0 50
rdq1 s_dq1 dq1 50
rdq2 s_dq2 dq2 50
rdq3 s_dq3 dq3 50
rdq4 s_dq4 dq4 50
rdq5 s_dq5 dq5 50
rdq6 s_dq6 dq6 50
rdq7 s_dq7 dq7 50
rdqs s_dqs dqs 50

xdut dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dqs sel0 sel1 sel2 flip pd lead strobe vdda vssa
+ measureskew

* sequencer input: lead captured on strobe, as the PHY flop does
vccd vccd 0 {vccd}
xcapture strobe lead 0 0 vccd vccd capq sky130_fd_sc_hd__dfxtp_1
