* LugVband power-up and 60 GHz tone

.include ../spice/lvb_coil.spice
.include ../spice/lvb_xfmr.spice
.include ../spice/lvb_lna.spice
.param hg=1

* supply ramp from zero
Vdd vdd_src 0 pwl(0 0 10n {vdd})
Lsup vdd_src vdd_l 0.5n
Rsup vdd_l VDD 0.2

* mode pin follows the supply
Ehg hg_src 0 vdd_src 0 {hg}
Rhg hg_src HG 1k

* -40 dBm available, tone starts at 4 us
* 6.325 mV peak open-circuit into 50 ohm
Vsrc src 0 dc 0 sin(0 6.325m 60e9 4u)
Rsrc src RFIN 50
Cpad RFIN 0 25f
Rload RFOUT 0 50

xdut RFIN RFOUT HG VDD 0 lvb_lna

.control
save v(RFOUT)

* large steps while the bias settles, fine ones after the tone starts
tran 20n 4.0015u 3.9999u uic
wrdata tone.txt v(RFOUT)
.endc
.end
