.include opamp_integrator.spice

.subckt integrator vdd vss vbp vp vd vcm vi

* AMPLIFIER AND CAPACITOR
xa2 vdd vss vbp vcm vx vi opamp_integrator
xcint vx vi cap_cmim w=36.5u l=36.5u  ; 2.0 pF, Rdac Cint = 4 us at typical; bottom plate on the output

* RESISTORS
* Every resistor is built from one 200 kOhm strip (w = 0.5u, l = 61.7u), so that the contact heads
* scale every leg alike and the ratios hold over the corners.

* Rin, 17 strips, 3.4 MOhm = 1.7 Rdac
xrin1 vp input1 vss rhigh w=0.5u l=61.7u
xrin2 input1 input2 vss rhigh w=0.5u l=61.7u
xrin3 input2 input3 vss rhigh w=0.5u l=61.7u
xrin4 input3 input4 vss rhigh w=0.5u l=61.7u
xrin5 input4 input5 vss rhigh w=0.5u l=61.7u
xrin6 input5 input6 vss rhigh w=0.5u l=61.7u
xrin7 input6 input7 vss rhigh w=0.5u l=61.7u
xrin8 input7 input8 vss rhigh w=0.5u l=61.7u
xrin9 input8 input9 vss rhigh w=0.5u l=61.7u
xrin10 input9 input10 vss rhigh w=0.5u l=61.7u
xrin11 input10 input11 vss rhigh w=0.5u l=61.7u
xrin12 input11 input12 vss rhigh w=0.5u l=61.7u
xrin13 input12 input13 vss rhigh w=0.5u l=61.7u
xrin14 input13 input14 vss rhigh w=0.5u l=61.7u
xrin15 input14 input15 vss rhigh w=0.5u l=61.7u
xrin16 input15 input16 vss rhigh w=0.5u l=61.7u
xrin17 input16 vx vss rhigh w=0.5u l=61.7u

* Rdac, 10 strips, 2.0 MOhm
xrdac1 vd dac1 vss rhigh w=0.5u l=61.7u
xrdac2 dac1 dac2 vss rhigh w=0.5u l=61.7u
xrdac3 dac2 dac3 vss rhigh w=0.5u l=61.7u
xrdac4 dac3 dac4 vss rhigh w=0.5u l=61.7u
xrdac5 dac4 dac5 vss rhigh w=0.5u l=61.7u
xrdac6 dac5 dac6 vss rhigh w=0.5u l=61.7u
xrdac7 dac6 dac7 vss rhigh w=0.5u l=61.7u
xrdac8 dac7 dac8 vss rhigh w=0.5u l=61.7u
xrdac9 dac8 dac9 vss rhigh w=0.5u l=61.7u
xrdac10 dac9 vx vss rhigh w=0.5u l=61.7u

* OFFSET RETURN
* The divider puts the tap at 0.8 vcm behind 1.6 strips, as in the preamp. With 18 5/6 strips in
* series Roff is 20.43 strips, so the current drawn from vx is 0.1667 vcm / Rin and cancels the
* preamp's rest-level shift of R2 / R3a times 0.2 vcm.
xrtop1 vcm top1 vss rhigh w=0.5u l=61.7u
xrtop2 top1 tap vss rhigh w=0.5u l=61.7u
xrbottom1 tap bottom1 vss rhigh w=0.5u l=61.7u
xrbottom2 bottom1 bottom2 vss rhigh w=0.5u l=61.7u
xrbottom3 bottom2 bottom3 vss rhigh w=0.5u l=61.7u
xrbottom4 bottom3 bottom4 vss rhigh w=0.5u l=61.7u
xrbottom5 bottom4 bottom5 vss rhigh w=0.5u l=61.7u
xrbottom6 bottom5 bottom6 vss rhigh w=0.5u l=61.7u
xrbottom7 bottom6 bottom7 vss rhigh w=0.5u l=61.7u
xrbottom8 bottom7 vss vss rhigh w=0.5u l=61.7u
xroff1 vx offset1 vss rhigh w=0.5u l=61.7u
xroff2 offset1 offset2 vss rhigh w=0.5u l=61.7u
xroff3 offset2 offset3 vss rhigh w=0.5u l=61.7u
xroff4 offset3 offset4 vss rhigh w=0.5u l=61.7u
xroff5 offset4 offset5 vss rhigh w=0.5u l=61.7u
xroff6 offset5 offset6 vss rhigh w=0.5u l=61.7u
xroff7 offset6 offset7 vss rhigh w=0.5u l=61.7u
xroff8 offset7 offset8 vss rhigh w=0.5u l=61.7u
xroff9 offset8 offset9 vss rhigh w=0.5u l=61.7u
xroff10 offset9 offset10 vss rhigh w=0.5u l=61.7u
xroff11 offset10 offset11 vss rhigh w=0.5u l=61.7u
xroff12 offset11 offset12 vss rhigh w=0.5u l=61.7u
xroff13 offset12 offset13 vss rhigh w=0.5u l=61.7u
xroff14 offset13 offset14 vss rhigh w=0.5u l=61.7u
xroff15 offset14 offset15 vss rhigh w=0.5u l=61.7u
xroff16 offset15 offset16 vss rhigh w=0.5u l=61.7u
xroff17 offset16 offset17 vss rhigh w=0.5u l=61.7u
xroff18 offset17 offset vss rhigh w=0.5u l=61.7u
xroff19 offset half vss rhigh w=0.5u l=61.7u  ; two strips in parallel, half a strip
xroff20 offset half vss rhigh w=0.5u l=61.7u
xroff21 half tap vss rhigh w=0.5u l=61.7u  ; three strips in parallel, a third of a strip
xroff22 half tap vss rhigh w=0.5u l=61.7u
xroff23 half tap vss rhigh w=0.5u l=61.7u
.ends integrator
