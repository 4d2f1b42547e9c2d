almgain gain path noise figure at maximum gain
.param code=16

* The bias core has no DC operating point of its own (it starts in a transient), so its PTAT
* outputs are ideal sources here: Delta-Vbe of the 1:8 pair over a copy of its rppd resistor.
Vptat ptat_ref 0 1
XRptat ptat_ref 0 0 rppd w=2u l=10.4u
Bib1 vcc ib_cell1 i={0.5*8.617333e-5*(temper+273.15)*2.0794*(-i(Vptat))}
Bib2 vcc ib_cell2 i={0.5*8.617333e-5*(temper+273.15)*2.0794*(-i(Vptat))}
Bibc vcc ib_conv i={0.5*8.617333e-5*(temper+273.15)*2.0794*(-i(Vptat))}
Bibd vcc ib_dac i={0.5*8.617333e-5*(temper+273.15)*2.0794*(-i(Vptat))}
Vref vref 0 1.05
Btk tk 0 v={temper+273.15}

* supplies, enable and trim code at vcc levels
VCC vcc 0 {vdd}
Ven en 0 {vdd}
Venb en_b 0 0
Vcal cal 0 0
Vctl vctrl 0 0
Bb4 bit4 0 v={v(vcc)*floor(code/16)}
Bb3 bit3 0 v={v(vcc)*(floor(code/8)-2*floor(code/16))}
Bb2 bit2 0 v={v(vcc)*(floor(code/4)-2*floor(code/8))}
Bb1 bit1 0 v={v(vcc)*(floor(code/2)-2*floor(code/4))}
Bb0 bit0 0 v={v(vcc)*(code-2*floor(code/2))}
Bb4b bit4_b 0 v={v(vcc)*(1-floor(code/16))}
Bb3b bit3_b 0 v={v(vcc)*(1-floor(code/8)+2*floor(code/16))}
Bb2b bit2_b 0 v={v(vcc)*(1-floor(code/4)+2*floor(code/8))}
Bb1b bit1_b 0 v={v(vcc)*(1-floor(code/2)+2*floor(code/4))}
Bb0b bit0_b 0 v={v(vcc)*(1-code+2*floor(code/2))}

* bias of the cells, converter and trim as in the top netlist
XB ib_cell1 ib_cell2 vb1d vb2d en en_b vb1d vb2d vcc 0 cell_bias
XRo1 vb1d vb1 0 rppd w=4u l=0.3u
XCd1 vb1 0 cap_cmim w=58u l=58u
XRo2 vb2d vb2 0 rppd w=4u l=0.3u
XCd2 vb2 0 cap_cmim w=58u l=58u
XC vctrl vref cal en ib_conv vsteer_p vsteer_n cm vcc 0 db_converter
XD bit4 bit3 bit2 bit1 bit0 bit4_b bit3_b bit2_b bit1_b bit0_b en ib_dac vsteer_n cm vcc 0 trim_dac
XCsp vsteer_p 0 cap_cmim w=45u l=45u
XCsn vsteer_n 0 cap_cmim w=45u l=45u

* signal path as in the top netlist, detector taps left out
.include circuits/inductor.spice
XCpi rf_in 0 cparasitic c=40f
XCin rf_in b1 cap_cmim w=73u l=73u
XRterm b1 vb1 0 rppd w=20u l=3.5u
X1 b1 o1 vsteer_p vsteer_n vcc 0 unit_cell_1
XRL1 vcc l1 0 rppd w=4u l=3.6u
XL1 l1 o1 peaking_inductor l=1.3n
XCc o1 b2 cap_cmim w=34.6u l=34.6u
XRb2 b2 vb2 0 rppd w=1u l=4u
X2 b2 o2 vsteer_p vsteer_n vcc 0 unit_cell_2
XRL2 vcc l2 0 rppd w=10u l=1.7u
XL2 l2 o2 peaking_inductor l=0.45n
XCout o2 rf_out cap_cmim w=73u l=73u
XCpo rf_out 0 cparasitic c=40f
XCw1 o1 0 cparasitic c=20f
XCw2 b2 0 cparasitic c=10f
XCw3 o2 0 cparasitic c=30f

* Hint the replica loops and the converter toward their enabled state, which Newton alone misses.
.nodeset v(vb1d)={vdd-0.6} v(vb2d)={vdd-0.57} v(xb.y1)={vdd-1.02} v(xb.y2)={vdd-1.02}
.nodeset v(vsteer_p)={vdd-0.52} v(vsteer_n)={vdd-0.55} v(cm)={vdd-0.42}
.nodeset v(xc.a1)={vdd-0.67} v(xc.a2)={vdd-0.81} v(xc.eo)={vdd-1.48} v(xc.ei)=0.57
.nodeset v(x1.s)={vdd-1.39} v(x2.s)={vdd-1.39} v(o1)={vdd-0.78} v(o2)={vdd-0.39}

* 50 ohm source, and a noiseless 50 ohm load so that only the amplifier and source count
Vsrc src 0 dc 0 ac 1
Rs src rf_in 50
Rload rf_out 0 50 noisy=0

.control
set num_threads=1
op
let vb1 = v(vb1)
let vsp = v(vsteer_p) - v(vsteer_n)
echo "noise: operating point vb1 = $&vb1, vsteer_p - vsteer_n = $&vsp"
set kelvin = $&v(tk)
foreach f 2 4 8 12
  noise v(rf_out) Vsrc lin 1 {$f}g {$f}g 1
  setplot noise1
  let tk = $kelvin
  let total = onoise_spectrum^2
  let source = onoise_rs^2
  let nf = 10 * log10(1 + (total - source) / (source * 290 / tk))
  echo "nf_{$f}g_db = $&nf"

  * name the largest contributors at 4 GHz, as percent of the output noise power
  if $f eq 4
    print all > noise_4g.txt
    let share_q1_cell1 = 100 * onoise_q.x1.xq1.qnpn13g2^2 / total
    let share_stopper_cell1 = 100 * onoise_n.x1.xrb2.nr1^2 / total
    let share_q2_cell1 = 100 * (onoise_q.x1.xq2a.qnpn13g2^2 + onoise_q.x1.xq2b.qnpn13g2^2 + onoise_q.x1.xq2c.qnpn13g2^2 + onoise_q.x1.xq2d.qnpn13g2^2) / total
    let share_re_cell1 = 100 * onoise_n.x1.xre.nr1^2 / total
    let share_q3_cell1 = 100 * (onoise_q.x1.xq3a.qnpn13g2^2 + onoise_q.x1.xq3b.qnpn13g2^2 + onoise_q.x1.xq3c.qnpn13g2^2 + onoise_q.x1.xq3d.qnpn13g2^2) / total
    let share_q4_cell1 = 100 * (onoise_q.x1.xq4a.qnpn13g2^2 + onoise_q.x1.xq4b.qnpn13g2^2 + onoise_q.x1.xq4c.qnpn13g2^2 + onoise_q.x1.xq4d.qnpn13g2^2) / total
    let share_rl1 = 100 * onoise_n.xrl1.nr1^2 / total
    let share_rterm = 100 * onoise_n.xrterm.nr1^2 / total
    let share_source = 100 * source / total
    let share_q1_cell2 = 100 * (onoise_q.x2.xq1a.qnpn13g2^2 + onoise_q.x2.xq1b.qnpn13g2^2) / total
    let share_q2_cell2 = 100 * (onoise_q.x2.xq2a.qnpn13g2^2 + onoise_q.x2.xq2b.qnpn13g2^2 + onoise_q.x2.xq2c.qnpn13g2^2 + onoise_q.x2.xq2d.qnpn13g2^2 + onoise_q.x2.xq2e.qnpn13g2^2 + onoise_q.x2.xq2f.qnpn13g2^2 + onoise_q.x2.xq2g.qnpn13g2^2 + onoise_q.x2.xq2h.qnpn13g2^2) / total
    foreach part q1_cell1 stopper_cell1 q2_cell1 re_cell1 q3_cell1 q4_cell1 rl1 rterm source q1_cell2 q2_cell2
      let value = share_{$part}
      echo "share_{$part}_4g_pct = $&value"
    end
  end
  destroy all
end
.endc
.end
