* lvc_dc: converter operating point at the crossing and input capacitance

.param cin_fixed = 0

vdda    vdda 0 {vdd}
vssa    vssa 0 0
vpd     pd   0 0
vref    vref 0 {0.175*vdd}
iib     vdda ib 40u

* input held at vref, with a small AC drive for the capacitance
vin     in   0 dc {0.175*vdd} ac 1
xlvc    in   vref outp outn ib pd vdda vssa lvc
cwp     outp 0 30f
cwn     outn 0 30f

.control
op
echo lvc_fp      $&v(xlvc.fp)
echo lvc_fn      $&v(xlvc.fn)
let sink_vds = v(xlvc.fp) - v(xlvc.dsp)
echo lvc_sink_vds $&sink_vds
echo lvc_dsp     $&v(xlvc.dsp)
echo lvc_ncas    $&v(xlvc.ncas)
echo lvc_outp    $&v(outp)
echo lvc_csa     $&v(xlvc.csa)
echo lvc_sb1     $&v(xlvc.sb1)
echo lvc_pb      $&v(xlvc.pb)
echo lvc_ib      $&v(ib)
let tail_vds = v(vdda) - v(xlvc.csa)
let split_tail_vds = v(vdda) - v(xlvc.sb1)
echo lvc_tail_vds $&tail_vds
echo lvc_split_tail_vds $&split_tail_vds
echo lvc_idd     $&i(vdda)
ac lin 1 1g 1g
let cin = -imag(i(vin)) / (2 * 3.14159265 * 1e9)
echo lvc_cin_ff  $&cin
.endc
.end
