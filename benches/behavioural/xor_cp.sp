* xor_cp (behavioural stand-in): the DAC's ia and ib currents are drawn from vctl while
* XOR(pa, ref) and XOR(pb, ref) are high; a fixed source of half their sum pumps into vctl.
* With a ring whose frequency rises with vctl the stable lock is at ref a quarter period plus
* w/64 of a quarter period behind pa.
.subckt xor_cp pa pb ref ia ib vctl vdd vss
.param half={vdd/2}
Vha nha vss 0.3
Vsa nha ia 0
Vsb nha ib 0
Bx1 x1 vss V = ((v(pa)>half) != (v(ref)>half)) ? 1 : 0
Bx2 x2 vss V = ((v(pb)>half) != (v(ref)>half)) ? 1 : 0
Bcp vss vctl I = 0.5 * (i(Vsa) + i(Vsb)) - v(x1) * i(Vsa) - v(x2) * i(Vsb)
.ends xor_cp
