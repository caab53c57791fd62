tinstart start-up of the bias reference

* supply ramp, then a power-down of 500 ns
vdd vdd 0 pwl(0 0 2u {vdd})
ven en_src 0 pwl(0 0 2u {vdd} 3.2u {vdd} 3.2001u 0 3.7u 0 3.7001u {vdd})
ren en_src en 1k

xref vdd 0 awake sleep iref_out bias_ref
vsense iref_out iref 0
xmirror vdd 0 en ena enb sleep awake iref vtail vbuf bias_mirror

* the mirror's input fingers, which the core holds, behind the iref line as
* in the top, so that iref does not rise towards vdd
rwiref iref core_iref 5.63
xinput_1 core_iref core_iref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.013p ad=0.507p ps=5.587u pd=2.92u
xinput_2 core_iref core_iref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.013p ad=0.507p ps=5.587u pd=2.92u
xinput_3 core_iref core_iref 0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.013p ad=0.507p ps=5.587u pd=2.92u

* loads: the tail device of core.sp and the buffer
xtail tail vtail 0 0 sg13_lv_nmos w=64u l=2u ng=16 as=13p ad=12.2p ps=77.1u pd=69.1u
vtail tail 0 0.4
xbuffer vdd vdd vbuf bufp bufn vdd 0 buffer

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
