almgain model: steering voltage of db_converter and trim_dac against vctrl and code
.include {header}
.include {netlist}
.param code=0

* supplies and enable, ramped so that the bias core starts as it does at power-up
VCC vcc 0 pwl(0 0 100n {{vdd}})
Ven en 0 pwl(0 0 100n {{vdd}})
Venb en_b 0 0
Vcal cal 0 0

* trim code at vcc levels
Bb4 bit4 0 v={{v(vcc)*floor(code/16)}}
Bb3 bit3 0 v={{v(vcc)*(floor(code/8)-2*floor(code/16))}}
Bb2 bit2 0 v={{v(vcc)*(floor(code/4)-2*floor(code/8))}}
Bb1 bit1 0 v={{v(vcc)*(floor(code/2)-2*floor(code/4))}}
Bb0 bit0 0 v={{v(vcc)*(code-2*floor(code/2))}}
Bb4b bit4_b 0 v={{v(vcc)*(1-floor(code/16))}}
Bb3b bit3_b 0 v={{v(vcc)*(1-floor(code/8)+2*floor(code/16))}}
Bb2b bit2_b 0 v={{v(vcc)*(1-floor(code/4)+2*floor(code/8))}}
Bb1b bit1_b 0 v={{v(vcc)*(1-floor(code/2)+2*floor(code/4))}}
Bb0b bit0_b 0 v={{v(vcc)*(1-code+2*floor(code/2))}}

* vctrl as a staircase through its source resistance
Vctl vctl_src 0 pwl({staircase})
Rctl vctl_src vctrl 1k

* bias, with the unused outputs on receiving diodes
XP en en_b ib_core1 ib_core2 ib_conv ib_dac ib_det ib_cmp vref vcc 0 bias_ptat
Vib1 ib_core1 ib_cell1 0
Vib2 ib_core2 ib_cell2 0
XMdet ib_det ib_det 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMcmp ib_cmp ib_cmp 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* converter and trim
XC vctrl vref cal en ib_conv vsteer_p vsteer_n cm vcc 0 db_converter
XD bit4 bit3 bit2 bit1 bit0 bit4_b bit3_b bit2_b bit1_b bit0_b en ib_dac vsteer_n cm vcc 0 trim_dac
XCsp vsteer_p 0 cap_cmim w=45u l=45u
XCsn vsteer_n 0 cap_cmim w=45u l=45u

* both cells load vsteer at DC
XB ib_cell1 ib_cell2 vb1d vb2d en en_b vb1d vb2d vcc 0 cell_bias
XRo1 vb1d vb1 0 rppd w=4u l=0.3u
XRo2 vb2d vb2 0 rppd w=4u l=0.3u
XRterm b1 vb1 0 rppd w=20u l=3.5u
XRb2 b2 vb2 0 rppd w=1u l=4u
X1 b1 o1 vsteer_p vsteer_n vcc 0 unit_cell_1
X2 b2 o2 vsteer_p vsteer_n vcc 0 unit_cell_2
XRL1 vcc o1 0 rppd w=4u l=3.6u
XRL2 vcc o2 0 rppd w=10u l=1.7u

* thermal voltage
Bvt vt 0 v={{8.617333e-5*(temper+273.15)}}

.option interp

.control
set num_threads=1
set filetype=ascii
foreach cd {codes}
  echo "model_converter: code $cd"
  alterparam code = $cd
  reset
  tran {print_ns}n {stop_ns}n {start_ns}n {max_step_ns}n uic
  let vd = (v(vsteer_p) - v(vsteer_n)) / v(vt)
  let vtv = v(vt)
  let vsp = v(vsteer_p)
  wrdata converter_{{$cd}}.txt vd vtv vsp
  if $cd eq {reference_code}
    write converter_reference.raw
  end
  destroy all
end
.endc
.end
