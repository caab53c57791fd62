tinstart start-up of the bias reference

* supply ramp, then a power-down of 500 ns
vdd vdd 0 pwl(0 0 2u {vdd})
ven en_src 0 pwl(0 0 2u {vdd} 3.2u {vdd} 3.2001u 0 3.7u 0 3.7001u {vdd})
ren en_src en 1k

xref vdd 0 ena enb iref_out bias_ref
vsense iref_out iref 0
xmirror vdd 0 en ena enb iref vtail vbuf bias_mirror

* loads
xtail tail vtail 0 0 sg13_lv_nmos w=56u l=0.26u ng=28 as=11.24p ad=10.64p ps=71.24u pd=66.64u
vtail tail 0 0.4
xsinkp bufp vbuf 0 0 sg13_lv_nmos w=32u l=0.26u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xsinkn bufn vbuf 0 0 sg13_lv_nmos w=32u l=0.26u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u
vbufp bufp 0 0.55
vbufn bufn 0 0.55

.control
tran 0.2n 4.1u 0 1n

* a transient that stops early leaves no figure
let tlast = time[length(time) - 1]
if tlast < 4.09e-6
  echo "error: transient stopped at $&tlast s"
  quit 1
end

let iref_ua = i(vsense) * 1e6
meas tran iref_ramp_ua find iref_ua at=3u
meas tran iref_enable_ua find iref_ua at=4u
.endc

.end
