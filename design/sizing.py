#!/usr/bin/env python3
"""Class-E load network and balun sizing for korbal.

Sokal's shunt-capacitor equations size one half, and the 1:1 balun then acts
as the parallel matching network, as in "A 2.4 GHz Differential Class-E Power
Amplifier with on-Chip Transformers for Bluetooth Systems" (equations (1) to
(12)). The first table checks the equations against that paper's worked
single-ended design (Table 1, which holds at 1.2 V), the others are korbal's own.
"""

import argparse
import cmath
import math

# class-E load angle, tan(49.05 deg) = 1.1525
LOAD_TAN = 1.1525
# Pout = POWER_K * Vdd^2 / R for an ideal class-E half
POWER_K = 0.5768


def omega(freq):
    return 2 * math.pi * freq


def sokal(pout, vdd, freq, r_load=50.0):
    """Equations (1) to (7) of the reference, for one single-ended stage."""
    w = omega(freq)
    cs = pout / (math.pi * w * vdd ** 2)
    ropt = 0.577 * vdd ** 2 / pout
    lx = math.pi * vdd ** 2 * (math.pi ** 2 - 4) / (2 * w * pout * (math.pi ** 2 + 4))
    lm = math.sqrt(ropt * (r_load - ropt)) / w
    cm = math.sqrt((r_load - ropt) / ropt) / (r_load * w)
    return {"cs": cs, "ropt": ropt, "lx": lx, "lm": lm, "cm": cm, "ltotal": lx + lm}


class Balun:
    """Lumped 1:1 transformer: two windings with series loss and coupling k."""

    def __init__(self, l_primary=2.7e-9, l_secondary=2.7e-9, k=0.7, q=11.6, freq=2.44e9):
        self.l1 = l_primary
        self.l2 = l_secondary
        self.k = k
        self.freq = freq
        w = omega(freq)
        self.r1 = w * l_primary / q
        self.r2 = w * l_secondary / q

    def load(self, c_out, r_load=50.0):
        w = omega(self.freq)
        return 1 / (1 / r_load + 1j * w * c_out)

    def z_primary(self, c_out, r_load=50.0):
        """Drain-to-drain impedance with the secondary loaded by r_load and c_out."""
        w = omega(self.freq)
        m = self.k * math.sqrt(self.l1 * self.l2)
        z_secondary = self.r2 + 1j * w * self.l2 + self.load(c_out, r_load)
        return self.r1 + 1j * w * self.l1 + (w * m) ** 2 / z_secondary

    def efficiency(self, c_out, r_load=50.0):
        """Share of the primary's input power that reaches r_load."""
        w = omega(self.freq)
        m = self.k * math.sqrt(self.l1 * self.l2)
        z_load = self.load(c_out, r_load)
        z_secondary = self.r2 + 1j * w * self.l2 + z_load
        reflected = ((w * m) ** 2 / z_secondary).real
        to_secondary = reflected / (reflected + self.r1)
        to_load = z_load.real / z_secondary.real
        return to_secondary * to_load

    def class_e_match(self, c_out, r_load=50.0):
        """Class-E resistance R and total drain capacitance per half.

        Each half sees half the drain-to-drain impedance. Its admittance plus
        the drain capacitance must equal the class-E load R(1 + j tan) in
        parallel with Sokal's Cs = 0.1836 / (w R).
        """
        w = omega(self.freq)
        y_half = 1 / (self.z_primary(c_out, r_load) / 2)
        r = 1 / ((1 + LOAD_TAN ** 2) * y_half.real)
        y_e = 1 / (r * (1 + 1j * LOAD_TAN))
        cs = 0.1836 / (w * r)
        c_drain = (y_e.imag + w * cs - y_half.imag) / w
        return r, c_drain


def pout_with_loss(vdd, r, ron, balun_eff, edge_factor=1.0):
    """Output power of both halves through the balun, in W.

    At a fixed supply a series loss resistance lowers the efficiency and the
    current together, so power falls as the square of the drain efficiency.
    """
    ideal = 2 * POWER_K * vdd ** 2 / r
    return ideal * balun_eff * edge_factor / (1 + 1.365 * ron / r) ** 2


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cout-pf", type=float, nargs="+", default=[0.5, 0.75, 1.0, 1.25])
    parser.add_argument("--edge-factor", type=float, default=0.97,
                        help="power kept with finite switching edges")
    args = parser.parse_args()

    ref = sokal(50e-3, 1.2, 2.4e9)
    print("Reference worked design, 50 mW, 1.2 V, 2.4 GHz")
    print(f"  Cs {ref['cs']*1e12:.3f} pF  Ropt {ref['ropt']:.2f} ohm  Lx {ref['lx']*1e9:.3f} nH"
          f"  Lm {ref['lm']*1e9:.3f} nH  Cm {ref['cm']*1e12:.3f} pF")

    half = sokal(41e-3, 1.0, 2.44e9)
    print("\nkorbal half, 41 mW at 1.0 V, 2.44 GHz")
    print(f"  Cs {half['cs']*1e12:.3f} pF  Ropt {half['ropt']:.2f} ohm")

    balun = Balun()
    print(f"\nBalun 2.7 nH, k {balun.k}, winding loss {balun.r1:.2f} ohm")
    print("  cout_pF  Zdd_ohm            R_half  Cdrain_pF  balun_eff")
    for c_out in args.cout_pf:
        z = balun.z_primary(c_out * 1e-12)
        r, c_drain = balun.class_e_match(c_out * 1e-12)
        print(f"  {c_out:7.2f}  {z.real:6.2f}{z.imag:+7.2f}j  {r:6.2f}  {c_drain*1e12:9.3f}"
              f"  {balun.efficiency(c_out*1e-12):9.3f}")

    c_out = 1.0e-12
    r, _ = balun.class_e_match(c_out)
    eff = balun.efficiency(c_out)
    print(f"\nOutput power (dBm) against loss resistance per half, cout 1.0 pF,"
          f" edge factor {args.edge_factor}")
    supplies = (0.95, 1.0, 1.1)
    print("  Ron_ohm " + "".join(f"  {v:5.2f} V" for v in supplies))
    for ron in (0.0, 0.4, 0.8, 1.2, 1.6, 2.0, 2.5, 3.0):
        row = "".join(f"  {dbm(pout_with_loss(v, r, ron, eff, args.edge_factor)):7.2f}"
                      for v in supplies)
        print(f"  {ron:7.2f} {row}")


if __name__ == "__main__":
    main()
