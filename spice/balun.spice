* korbal output balun, lumped model
*
* Primary 2.7 nH, secondary 2.7 nH, k 0.7, Q 11.6 at 2.44 GHz.
* Series loss per winding: w L / Q = 2 pi 2.44 GHz 2.7 nH / 11.6 = 3.57 ohm,
* split 1.785 ohm per primary half.
*
* The primary is two coupled halves Lh with coupling kh, so the odd (drain to
* drain) inductance is 2 Lh (1 + kh) = 2.7 nH, giving Lh = 2.7 nH / (2 (1 + kh)).
* The primary-to-secondary mutual inductance k sqrt(Lp Ls) = 1.89 nH is shared
* by the halves, so each half couples to the secondary with
* ks = k sqrt((1 + kh) / 2).
*
* We take kh = 0.4, as for a two-turn symmetric centre-tapped winding whose
* halves interleave. In the even mode each drain sees Lh (1 - kh) = 0.58 nH to
* the centre tap. With about 2.8 pF on each drain this resonates near 4 GHz,
* below the second harmonic, so the even harmonics meet a capacitive load
* rather than a short to the supply. A tight coupling (0.6 to 0.7) comes close
* to shorting them and cost 1.5 to 3 dB in ideal-switch runs. Output power
* moves by about 0.15 dB between kh = 0.2 and 0.4.
*
* The cmim shunt at rf_out sets the load seen at the drains. With about 3 pF
* per drain no value gives a class-E match, so it is chosen for the most output
* power at ss_hot, code 16 (the stage bench): 1.94 pF.

.subckt balun drain_p drain_n ct rf_out vss wout=36u
.param kh=0.4
.param lhalf={2.7n/(2*(1+kh))}
.param kps={0.7*sqrt((1+kh)/2)}

* primary halves
Rpri_p drain_p pri_p 1.785
Lpri_p pri_p ct {lhalf}
Rpri_n drain_n pri_n 1.785
Lpri_n ct pri_n {lhalf}

* secondary
Lsec rf_out sec 2.7n
Rsec sec vss 3.57

* coupling
Khalves Lpri_p Lpri_n {kh}
Kpri_p Lpri_p Lsec {kps}
Kpri_n Lpri_n Lsec {kps}

* output shunt
Xout rf_out vss cap_cmim w={wout} l={wout}

.ends balun
