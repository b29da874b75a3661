#!/usr/bin/env python3
"""Load-line sizing of the sbpa output stage (sbpa_core) and its output balun.

Runs ngspice DC sweeps of one M1/M2 stack side at the drain-trough condition (design/stack_sweep.sp) at
ss_cold and ss_hot, 3.0 V, and one small-signal run at tt (design/stack_ac.sp), then applies the
specification's load line, per side, with output-network efficiency eta:

    Pd    = Pout / (2 eta)
    V1    = kv * min(VDD - Vknee, BVdss - VDD)            at VDD = 3.0 V
    I1    = 2 Pd / V1,    Ropt = V1 / I1
    Ipeak = 2 I1,         Iq = 0.2 I1
    W     >= Ipeak / Jpeak   (each device)

Vknee: the stack's drain voltage where its current has fallen to 90 % of its value with the drain at VDD
(M1's gate at its peak drive, g2 at its trough). Jpeak: the stack's current per um of each device with the
drain at its trough, VDD - V1. g2's trough depends on V1 (g2 = g2DC - k V1), so V1 is iterated to a fixed
point. The worst (largest Vknee, smallest Jpeak) of the two slow corners sizes the stage.

Writes cir/sizing.spice (global .param lines). Deterministic: same bytes each run.
Usage: python3 design/sizing.py [--out PATH] [--workdir DIR] [--no-trap] [--no-trap3]
"""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# ---- specification and design choices -------------------------------------------------------------
POUT_DBM = 17.0        # design Pout, 2 dB over the 15 dBm floor
ETA = 0.7              # output-network efficiency assumed by the load line
KV = 0.9               # fraction of the available swing used
VDD_MIN = 3.0          # load line at the lowest supply
BVDSS = 10.5           # nfet_g5v0d10v5 drain rating (10.5 V); never the limit here
KNEE_FRAC = 0.9        # Vknee: current down to 90 % of its value at Vd = VDD
VG1PK = 1.40           # M1's gate at the current peak (amplitude <= 0.9 V over its ~0.6-0.8 V bias)
K_G2 = 0.045           # drain-only k = Cgd2/(Cg2 + Cb). In operation x swings with the signal current and couples into g2
                       # through Cgs2, so the real g2/d ratio is ~1.6x this (0.125 for 0.08, ff_cold): 0.045 gives ~0.07,
                       # which keeps x's swing (M1's drain-gate stress, M1's DIBL) low and M2's gate-drain <= 0.85 of 5 V
W1_FLAT = 1.25         # M1 wider than Ipeak/Jpeak: at Iq = 0.2 I1 the lower current density gives M1 a mildly expanding
                       # Gm1(A) (+0.4 dB at 0.2 V, fixed Vds), which offsets the compression from x's antiphase swing
                       # acting through M1's DIBL (-0.5 dB at 0.2 V); 1.0 left a 0.6-0.9 dB gain dip at mid drive
R_W = 3.5              # W(M2)/W(M1): beyond 3.5 the knee improves < 40 mV per step of 0.5, C(drain) +14 %
WF1_NOM = 2.7          # M1 finger width in the sweeps, um; the design's is W1/M (M1r is one finger of it)
WF2_NOM = WF1_NOM * R_W  # M2 likewise, W2/M
IREF = 200e-6          # iref_core at tt
NF_REP = 4             # M1r's fingers, the replica ratio's unit: one finger gave each side's Iq sigma ~10 % under mismatch
NF_REP2 = 6            # M2r's fingers, 1.5 x M1r's: at the low settings M2 runs at the slices' share of its density, and
                       # M2r at a lower density brings xr nearer x there (full power's Iq 1.5 % lower)
FREQ = 2.45e9
W0 = 2 * math.pi * FREQ
Q_L = 15.0             # inductor Q of the lumped models
CC_OVER_CIN = 2.5      # interstage Cc against M1's input capacitance: gate gets Cc/(Cc+Cin) = 0.71 of the drive
# output-power step: M1 of each side in four slices of whole fingers; slice 0 is on at every setting and slice k
# joins at PWR >= k. Each side's Iq follows the replica per finger, so a slice need not hold whole replica units.
# The counts come from the step bench at +3 dBm over the five corners (doc/failures.md).
SLICE_NF = (40, 18, 32, 54)
SW_PER_FINGER = 4.0    # um of each gate switch (series nfet, off-branch nfet) per M1 finger. Their gates float at RF, so
                       # their channel capacitance hardly loads the gate, and the width goes to a low on-resistance
RGSW = 20.0e3          # each gate switch's gate feed, ohm: far above the switch's Cgs reactance at 2.45 GHz
SW_FINGER = 4.0        # gate switch finger width, um
CD_OVER_CIN = 1.44     # off branch's capacitor against the slice's share of Cin, for M1's gate wiring and the switches:
                       # the driver's op/on gain at 2.45 GHz within 0.5 dB from full to the lowest setting at the five
                       # corners (AC runs of the whole path, extracted core); 1.2 left 1.0 dB at ss_hot
RCS_MAX = 3.0e3        # CS gate-bias resistor (<= 3.3 kohm), checked against R (Cc + Cin1) <= 8 ns
TAU_CS_MAX = 8e-9
A_DIV = 0.10           # Rg/(Rb+Rg): g2 moves 0.1 V per volt of VDD
TAU_RB = 15e-9         # (Rb || Rg)(Cb + Cg2) <= 20 ns (finding 6), with margin
C_G2_EST = 0.15e-12    # switches (Sfc, Sb, pull-down) and wire on g2, estimate
# drawn core: wiring capacitance of its RF nets, per side, from Magic's extraction of sbpa_core (capacitance
# only, parallel fingers merged; the mean of the two sides; the gates summed over the four slices), taken with
# slices of 40, 18, 32 and 54 fingers. The balun
# and the driver's tank absorb it.
C_D_VSS = 101e-15      # drain to VSS
C_D_X = 202e-15        # drain to x: M2's drain and source straps run side by side over its fingers
C_D_G2 = 88e-15        # drain to g2, both sides' g2
C_D_D = 53e-15         # drain to drain
C_G1_VSS = 278e-15     # M1's gates to VSS, the devices' own poly and li included
C_G1_OP = 15e-15       # M1's gates to op, in parallel with Cc
C_G1_G1 = 28e-15       # each gate to its twin on the other side
C_G1_X = 31e-15        # M1's gates to x
C_OP_VSS = 23e-15      # op to VSS, less the gate
C_FC = 2.4e-15         # each slice's gate fast-charge switch, off, at M1's gate (the kit's models at tt); the off branch
                       # carries it too
C_OP_SWITCH = 0.218e-12  # the slices' gate switches and off branches seen at op, per side: with it the tank is
                         # 4.19 nH, between the least gain, ff at 3.0 V and 85 C at 2.45 GHz, which a larger tank
                         # raises, and ss_hot's PAE at 2.4835 GHz, which it lowers: about 0.06 dB against 0.25 points
                         # for each 0.03 nH (compression runs of the whole path, extracted core)
# outside the core: the top level's route estimates, and the driver's own drain capacitance per side (the
# admittance at op/on at tt, schematic, less the tank and the core's input: 0.598 pF, of which the core 0.502)
C_ROUTE_D = 40e-15
C_ROUTE_OP = 20e-15
C_DRV_OUT = 76e-15
# replica chain that makes vg2c / vgr (copy divider, Rbc/Rgc = Rb/Rg, over a thick and a thin diode)
R_CHAIN = 0.60e3       # Rbc + Rgc: ~1.8 mA chain at tt; the fast charge of both g2 nodes (2 x ~9.5 pF to ~2.3 V) is
                       # drawn through Rbc, so its current sets the charge time: 1.45 kohm left g2 21 % short at release, ss_hot
W2V = 106.0            # thick diode: threshold copy of M2 with body effect (source at ~1 V); scaled with the chain current
W1V = 43.0             # thin diode: the "x" share under it; with W2V sets g2DC ~2.3 V at tt (same density as at 0.75 mA)
NFC = 3                # charge chain (on only while fc is high): NFC side-by-side copies of the replica chain (Rbc, Rgc, both
                       # diodes, the supply switch), so its vg2f has vg2c's DC at 1/NFC of its source impedance. The chain
                       # alone (~0.3 kohm at ss_hot with its diodes) charging both g2 nodes (~19 pF) gave a ~6 ns tail that
                       # left vg2c itself 2 % short at release (ss_hot, 3.0 V); its 1.8 mA is sized for run, not the charge
# balun: coupling of the primary halves to the secondary, and between the halves
K_EFF = 0.80           # coupling of the whole (differential) primary to the secondary
KB_PP = 0.64           # between the primary halves (a centre-tapped winding)
KB_M = round(K_EFF * math.sqrt((1 + KB_PP) / 2), 4)   # half to secondary, so that the whole primary sees K_EFF
RLOAD = 50.0
# second-harmonic trap from each drain to VSS: a small lumped L (Q 15 at 2f0) and a kit MIM in series, resonant at
# 2f0. L is kept small so that the MIM's spread leaves the trap well under the drain's own impedance at 2f0
TRAP_L = 1.5e-9
TRAP_Q = 15.0
# common-mode damper across the drains: a MIM from each drain to a midpoint, a resistor from there to VSS. The traps,
# inductive above 2f0, resonate with the drains' common-mode capacitance near 4f0; undamped, that H4 lifted the drain's
# peak by about 0.7 V at ff_cold and +8 dBm. The midpoint is quiet for the differential signal, so only its C counts there
DAMP_C = 0.5e-12
DAMP_R = 20.0
# third-harmonic trap from RFOUT to VSS: a lumped L (Q 15 at 3f0) and a kit MIM in series. H3 is differential at the
# drains, so only the 50 ohm side can take it out. The notch is set at 3f0 with the MIM halfway from typical to its
# cap-high corner, so the slow corners sit 2.5 % under it and the fast ones 9 % over; a small L keeps the detuned
# trap's reactance low. At f0 it is a capacitor of about 9/8 C3 that takes most of the secondary's tuning
TRAP3_L = 0.45e-9
TRAP3_Q = 15.0
TRAP3_AT = 0.5             # share of the way from typical to cap-high at which the notch is set
MIM_CA_HIGH = 2.23e-15     # cap_mim_m3_1 at the kit's cap-high corner: area capacitance and edge growth
MIM_DW_HIGH = 0.245

# kit closed forms at tt. res_high_po is drawn by Magic's generators only at five widths, each with its own
# model (sky130_fd_pr__res_high_po_WpWW, R = rend + rsheet l, fitted at two lengths); cap_mim_m3_1 at
# 2.0 fF/um^2 with 0.15 um edge growth, at most 30 um a side (the generator clamps a larger side to 30 um with
# only a message on stderr)
RES_GEN = {0.35: (963.3, 994.94), 0.69: (525.70, 470.976), 1.41: (277.89, 230.307),
           2.85: (143.2, 113.90), 5.73: (72.76, 56.642)}
RES_WIDTH = {"rb": 1.41, "rg": 1.41, "rcs": 1.41, "rsf": 0.69, "rbc": 5.73, "rgc": 5.73, "rgsw": 0.35}
# Rb with Rg, and Rbc with Rgc, share a width, so each divider's ratio tracks over process
L_UNIT_MIN = 2.0       # shortest resistor unit, um; a lower value takes parallel units of this length or more
CA_MIM = 2.0e-15
MIM_SIDE_MAX = 30.0


def die(msg):
    sys.stderr.write("sizing.py: " + msg + "\n")
    sys.exit(1)


def res_model(w):
    return "sky130_fd_pr__res_high_po_" + ("%.2f" % w).replace(".", "p")


def res_unit(w, l):
    rcon, rsheet = RES_GEN[w]
    return rcon + rsheet * l


def res_geom(r, w):
    """(units in parallel, unit length) of a resistor r at generator width w."""
    rcon, rsheet = RES_GEN[w]
    for n in range(1, 33):
        l = (n * r - rcon) / rsheet
        if l >= L_UNIT_MIN:
            return n, round(l, 2)
    die("resistor %.0f ohm needs more than 32 units at w=%.2f" % (r, w))


def res_value(w, n, l):
    return res_unit(w, l) / n


def mim_c(w, l):
    return CA_MIM * (w + 0.15) * (l + 0.15)


def mim_array(c):
    """(units, side) of a square MIM array of value c, each unit within the generator's 30 um."""
    n = math.ceil(c / mim_c(MIM_SIDE_MAX, MIM_SIDE_MAX))
    side = math.sqrt(c / n / CA_MIM) - 0.15
    return n, min(round(side, 1), MIM_SIDE_MAX)


def junction(w, nf):
    """ad, as, pd, ps for nf fingers of w/nf, shared inner diffusions 0.29 um long."""
    wf = w / nf
    nd = (nf + 1) // 2
    ns = (nf + 2) // 2
    return (round(nd * wf * 0.29, 4), round(ns * wf * 0.29, 4),
            round(2 * nd * (wf + 0.29), 4), round(2 * ns * (wf + 0.29), 4))


def fill(template, subs):
    text = open(os.path.join(HERE, template)).read()
    for k, v in subs.items():
        text = text.replace("@" + k + "@", str(v))
    left = re.findall(r"@[A-Z0-9_]+@", text)
    if left:
        die("unfilled %s in %s" % (left, template))
    return text


def run_deck(text, workdir, name):
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    try:
        p = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=workdir, capture_output=True, text=True,
                           timeout=600)
    except (OSError, subprocess.TimeoutExpired) as e:
        die("cannot run ngspice on %s: %s" % (name, e))
    log = p.stdout + p.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as f:
        f.write(log)
    if p.returncode != 0:
        die("ngspice failed on %s (rc %d), see %s.log" % (name, p.returncode, name))
    return log


def grab(log, key, name):
    m = re.findall(r"^\s*" + re.escape(key) + r"\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not m:
        die("no '%s' in the output of %s" % (key, name))
    return float(m[-1])


def load_xy(path, ncol, name):
    try:
        d = np.loadtxt(path)
    except Exception as e:  # unparsed sweep
        die("cannot read %s from %s: %s" % (path, name, e))
    if d.ndim != 2 or d.shape[1] < ncol or d.shape[0] < 50 or not np.all(np.isfinite(d)):
        die("sweep %s from %s is short or garbled" % (path, name))
    return d


# ---- the two slow corners -------------------------------------------------------------------------
CORNERS = [("ss_cold", "ss", -40), ("ss_hot", "ss", 85)]
UNIT_NF1 = 2                           # sweep unit: 2 fingers of M1 and 2 of M2, R_W times wider
UNIT_W1 = UNIT_NF1 * WF1_NOM
UNIT_NF2 = 2
UNIT_W2 = round(UNIT_NF2 * WF2_NOM, 3)


def chain_values():
    rgc = A_DIV * R_CHAIN
    rbc = R_CHAIN - rgc
    return rbc, rgc


def chain_lines():
    """Rbc and Rgc of the replica chain as the core draws them, unit by unit."""
    lines = []
    for key, a, b, r in zip(("rbc", "rgc"), ("vdd", "vg2c"), ("vg2c", "vgr"), chain_values()):
        w = RES_WIDTH[key]
        n, l = res_geom(r, w)
        lines += ["x%s%d %s %s 0 %s l=%g" % (key, i + 1, a, b, res_model(w), l) for i in range(n)]
    return "\n".join(lines)


def sweep(corner, proc, temp, v1, workdir):
    j1 = junction(UNIT_W1, UNIT_NF1)
    j2 = junction(UNIT_W2, UNIT_NF2)
    j2v = junction(W2V, 2)
    j1v = junction(W1V, 2)
    name = "sweep_%s" % corner
    subs = dict(CORNER=proc, TEMP=temp, VDD=VDD_MIN, VG1PK=VG1PK, KV1="%.4f" % (K_G2 * v1),
                W1=UNIT_W1, NF1=UNIT_NF1, W2=UNIT_W2, NF2=UNIT_NF2,
                AD1=j1[0], AS1=j1[1], PD1=j1[2], PS1=j1[3], AD2=j2[0], AS2=j2[1], PD2=j2[2], PS2=j2[3],
                W2V=W2V, W1V=W1V, AD2V=j2v[0], AS2V=j2v[1], PD2V=j2v[2], PS2V=j2v[3],
                AD1V=j1v[0], AS1V=j1v[1], PD1V=j1v[2], PS1V=j1v[3],
                CHAIN=chain_lines(),
                OUTA=name + "_a.txt", OUTB=name + "_b.txt")
    for f in (name + "_a.txt", name + "_b.txt"):
        if os.path.exists(os.path.join(workdir, f)):
            os.remove(os.path.join(workdir, f))
    log = run_deck(fill("stack_sweep.sp", subs), workdir, name)
    if "sweep done" not in log:
        die("sweep %s did not finish" % name)
    vg2dc = grab(log, "vg2dc", name)
    a = load_xy(os.path.join(workdir, name + "_a.txt"), 2, name)
    b = load_xy(os.path.join(workdir, name + "_b.txt"), 4, name)
    vd, i, x = b[:, 0], b[:, 1], b[:, 3]
    if np.any(np.diff(i) < -1e-9) or i[-1] <= 0:
        die("stack current of %s is not monotonic" % name)
    isat = i[-1]
    vknee = float(np.interp(KNEE_FRAC * isat, i, vd))
    vtr = VDD_MIN - v1
    itr = float(np.interp(vtr, vd, i))
    # M1 alone: its own knee (90 % of its current at 1.8 V), for the record
    ia = a[:, 1]
    knee1 = float(np.interp(KNEE_FRAC * ia[-1], ia, a[:, 0]))
    return dict(vg2dc=vg2dc, vg2tr=vg2dc - K_G2 * v1, vknee=vknee, x_knee=float(np.interp(vknee, vd, x)),
                x_tr=float(np.interp(vtr, vd, x)), j1=itr / UNIT_W1, j2=itr / UNIT_W2, jsat1=isat / UNIT_W1,
                knee1=knee1)


def load_line(vknee):
    return KV * min(VDD_MIN - vknee, BVDSS - VDD_MIN)


def balun(cout, rdiff, cdiff, ytrap=0.0, ysec=0.0, windings=None):
    """Centre-tapped transformer, primary halves lh (dp-ct, ct-dn), secondary ls (out-gnd). Q_L per winding:
    the whole primary, 2 lh (1 + kpp), carries R = w 2 lh (1 + kpp)/Q_L, split between its halves.
    Shunt cp across dp-dn and cs across the 50 ohm load tune it; each drain carries cout and its trap's
    admittance ytrap to ground, and the drains cdiff between them besides cp; the output carries ysec besides cs.
    For each (lh, ls) on a grid, or the one pair given as windings, cs is found so that Re(Yin) = 1/rdiff and cp
    cancels Im(Yin); the pair with the highest efficiency P(50 ohm)/P(in) is kept."""
    def solve(lh, ls, cs, cp):
        L = np.array([[lh, KB_PP * lh, KB_M * math.sqrt(lh * ls)],
                      [KB_PP * lh, lh, KB_M * math.sqrt(lh * ls)],
                      [KB_M * math.sqrt(lh * ls), KB_M * math.sqrt(lh * ls), ls]])
        rh = W0 * lh * (1 + KB_PP) / Q_L
        Zb = 1j * W0 * L + np.diag([rh, rh, W0 * ls / Q_L])
        Yb = np.linalg.inv(Zb)
        A = np.array([[1, 0, 0], [0, -1, 0], [0, 0, 1]], dtype=float)   # branch V from node V (dp, dn, out)
        Y = A.T @ Yb @ A
        Y = Y + np.diag([1j * W0 * cout + ytrap, 1j * W0 * cout + ytrap, 1j * W0 * cs + 1 / RLOAD + ysec])
        yc = 1j * W0 * (cp + cdiff)
        Y = Y + np.array([[yc, -yc, 0], [-yc, yc, 0], [0, 0, 0]])
        v = np.linalg.solve(Y, np.array([1.0, -1.0, 0.0]))
        zin = v[0] - v[1]
        pin = 0.5 * np.real(zin)
        pout = 0.5 * abs(v[2]) ** 2 / RLOAD
        return 1 / zin, pout / pin

    best = None
    grid = [windings] if windings else [(lh, ls) for lh in np.arange(0.40e-9, 2.001e-9, 0.05e-9)
                                        for ls in np.arange(0.50e-9, 4.001e-9, 0.05e-9)]
    for lh, ls in grid:
        cs_grid = np.arange(0.0, 3.0001e-12, 0.1e-12)
        g = np.array([np.real(solve(lh, ls, c, 0.0)[0]) for c in cs_grid]) - 1 / rdiff
        k = np.where(np.sign(g[:-1]) != np.sign(g[1:]))[0]
        for idx in k[:1]:
            lo, hi = cs_grid[idx], cs_grid[idx + 1]
            for _ in range(40):
                mid = 0.5 * (lo + hi)
                gm = np.real(solve(lh, ls, mid, 0.0)[0]) - 1 / rdiff
                if np.sign(gm) == np.sign(g[idx]):
                    lo = mid
                else:
                    hi = mid
            cs = 0.5 * (lo + hi)
            yin, _ = solve(lh, ls, cs, 0.0)
            cp = -np.imag(yin) / W0
            if cp < 0:
                continue
            yin, eff = solve(lh, ls, cs, cp)
            if best is None or eff > best[0] + 1e-9:
                best = (eff, lh, ls, cs, cp)
    if best is None:
        die("no balun tuning found")
    return best


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "cir", "sizing.spice"))
    ap.add_argument("--workdir", default=os.path.join(ROOT, "build", "sizing"))
    ap.add_argument("--no-trap", action="store_true",
                    help="tune the output balun without the second-harmonic traps and their damper (make notrap)")
    ap.add_argument("--no-trap3", action="store_true",
                    help="tune the output balun without the third-harmonic trap (make notrap)")
    args = ap.parse_args()
    os.makedirs(args.workdir, exist_ok=True)

    # ---- fixed point on V1 over both slow corners
    v1 = 1.9
    res = None
    for _ in range(8):
        res = {c: sweep(c, p, t, v1, args.workdir) for c, p, t in CORNERS}
        vknee = max(r["vknee"] for r in res.values())
        v1_new = load_line(vknee)
        if abs(v1_new - v1) < 2e-3:
            v1 = v1_new
            break
        v1 = v1_new
    else:
        die("V1 did not converge")
    res = {c: sweep(c, p, t, v1, args.workdir) for c, p, t in CORNERS}   # final sweeps at the fixed V1
    vknee = max(r["vknee"] for r in res.values())
    j1 = min(r["j1"] for r in res.values())
    j2 = min(r["j2"] for r in res.values())

    pout = 1e-3 * 10 ** (POUT_DBM / 10)
    pd = pout / (2 * ETA)
    i1 = 2 * pd / v1
    ropt = v1 / i1
    ipk = 2 * i1
    iq = 0.2 * i1
    # NF_REP x M fingers per device, so that the replica's fingers (NF_REP of M1r, NF_REP2 of M2r) are the very
    # fingers of M1 and M2: narrow devices bin differently (a 2.7 um finger against 5 um ones is 2x off at ff, -40 C)
    mrep = 2 * int(round(iq / IREF / 2))
    nf1 = nf2 = NF_REP * mrep
    wf1_min = ipk / j1 / nf1
    wf1 = math.ceil(W1_FLAT * wf1_min * 100) / 100
    wf2 = math.ceil(max(ipk / j2, R_W * wf1_min * nf1) / nf2 * 100) / 100
    w1 = round(wf1 * nf1, 2)
    w2 = round(wf2 * nf2, 2)
    w1r, w2r = round(NF_REP * wf1, 2), round(NF_REP2 * wf2, 2)

    # ---- small-signal capacitances at the quiescent point, tt
    checks = [(0.69, 20.0), (1.41, 10.0), (5.73, 5.0)]
    cw, cl = 30.0, 30.0
    j1f, j2f = junction(w1, nf1), junction(w2, nf2)
    subs = dict(VG2DC=res["ss_cold"]["vg2dc"], W1=w1, NF1=nf1, W2=w2, NF2=nf2, IQ="%.6e" % iq,
                AD1=j1f[0], AS1=j1f[1], PD1=j1f[2], PS1=j1f[3], AD2=j2f[0], AS2=j2f[1], PD2=j2f[2], PS2=j2f[3],
                RMA=res_model(checks[0][0]), RLA=checks[0][1], RMB=res_model(checks[1][0]), RLB=checks[1][1],
                RMC=res_model(checks[2][0]), RLC=checks[2][1],
                CW=cw, CL=cl)
    log = run_deck(fill("stack_ac.sp", subs), args.workdir, "stack_ac")
    cgd2, cdd, cg2, cin1 = (grab(log, k, "stack_ac") for k in ("cgd2", "cdd", "cg2", "cin1"))
    cmim, vgq = grab(log, "cmim", "stack_ac"), grab(log, "vgq", "stack_ac")
    for key, (w, l) in zip(("rresa", "rresb", "rresc"), checks):
        rres = grab(log, key, "stack_ac")
        if abs(rres / res_unit(w, l) - 1) > 0.01:
            die("%s disagrees with its closed form: %.1f vs %.1f ohm" % (res_model(w), rres, res_unit(w, l)))
    if abs(cmim / mim_c(cw, cl) - 1) > 0.01:
        die("cap_mim_m3_1 disagrees with its closed form: %.4g vs %.4g F" % (cmim, mim_c(cw, cl)))

    cb = cgd2 / K_G2 - cg2 - C_G2_EST
    cb_n, cb_s = mim_array(cb)
    cb_real = cb_n * mim_c(cb_s, cb_s)
    cout = cdd - K_G2 * cgd2
    cc = CC_OVER_CIN * cin1
    cc_n, cc_s = mim_array(cc)
    cc_real = cc_n * mim_c(cc_s, cc_s)
    rcs = min(RCS_MAX, 0.9 * TAU_CS_MAX / (cc_real + cin1))
    rpar = TAU_RB / (cb_real + cg2 + C_G2_EST)
    rg = rpar / (1 - A_DIV)
    rb = rg * (1 - A_DIV) / A_DIV
    rbc, rgc = chain_values()
    resistors = {"rb": rb, "rg": rg, "rcs": rcs, "rbc": rbc, "rgc": rgc, "rsf": 16e3, "rgsw": RGSW}
    rgeo = {k: (RES_WIDTH[k],) + res_geom(v, RES_WIDTH[k]) for k, v in resistors.items()}
    rval = {k: res_value(*g) for k, g in rgeo.items()}

    # each drain's wiring to x and g2 counts as to ground: both are held by M2's source and by Cb
    cdrain = cout + C_D_VSS + C_D_X + C_D_G2 + C_ROUTE_D
    w2f = 2 * W0
    trap_w = round(math.sqrt(1 / (w2f ** 2 * TRAP_L) / CA_MIM) - 0.15, 1)
    trap_c = mim_c(trap_w, trap_w)
    ytrap = 1 / (w2f * TRAP_L / TRAP_Q + 1j * W0 * TRAP_L + 1 / (1j * W0 * trap_c))
    damp_w = mim_array(DAMP_C)[1]
    damp_c = mim_c(damp_w, damp_w)
    damp_n, damp_l = res_geom(DAMP_R, 5.73)
    w3f = 3 * W0
    c3_tuned = 1 / (w3f ** 2 * TRAP3_L)
    ca_tuned = CA_MIM + TRAP3_AT * (MIM_CA_HIGH - CA_MIM)
    dw_tuned = 0.15 + TRAP3_AT * (MIM_DW_HIGH - 0.15)
    trap3_w = round(math.sqrt(c3_tuned / ca_tuned) - dw_tuned, 1)
    if trap3_w > MIM_SIDE_MAX:
        die("the third-harmonic trap's %.3f pF needs more than one mim" % (c3_tuned * 1e12))
    trap3_c = mim_c(trap3_w, trap3_w)
    y3 = 1 / (w3f * TRAP3_L / TRAP3_Q + 1j * W0 * TRAP3_L + 1 / (1j * W0 * trap3_c))
    ytrap3 = 0.0 if args.no_trap3 else y3
    # the windings as tuned without the third-harmonic trap; the trap then takes most of the secondary's capacitor.
    # Windings retuned with it (0.70 and 1.00 nH) read 0.2 points more efficient here but lost 0.07 dB more P1dB
    # and 0.45 points more PAE at ss_hot in the compression bench
    if args.no_trap:
        drains = (cdrain, 2 * ropt, C_D_D)
    else:
        drains = (cdrain + damp_c, 2 * ropt, C_D_D, ytrap)
    _, lh, ls, _, _ = balun(*drains)
    eff, lh, ls, cs, cp = balun(*drains, ysec=ytrap3, windings=(lh, ls))
    cbp_n, cbp_s = mim_array(2 * cp)
    cp_real = cbp_n * mim_c(cbp_s, cbp_s) / 2
    cbs_n, cbs_s = mim_array(cs)
    cs_real = cbs_n * mim_c(cbs_s, cbs_s)

    # ---- write
    L = []
    L.append("* generated by design/sizing.py, do not edit (make sizing)")
    if args.no_trap:
        L.append("* balun tuned without the traps and their damper (--no-trap)")
    if args.no_trap3:
        L.append("* balun tuned without the third-harmonic trap (--no-trap3)")
    L.append("* stack sweeps (design/stack_sweep.sp), 3.0 V, M1 gate at %.2f V, g2 at its trough g2DC - k*V1, k = %.3f."
             % (VG1PK, K_G2))
    L.append("* Vknee: drain voltage where the stack current is 90 % of its value at Vd = VDD; Jpeak at Vd = VDD - V1.")
    L.append("* sweep unit: M1 %g um (%d fingers), M2 %g um (%d fingers)." % (UNIT_W1, UNIT_NF1, UNIT_W2, UNIT_NF2))
    for c, _, t in CORNERS:
        r = res[c]
        L.append("*   %-7s (ss, %4d C): g2DC %.3f V, g2 trough %.3f V, Vknee %.3f V (x %.3f V), x at trough %.3f V,"
                 % (c, t, r["vg2dc"], r["vg2tr"], r["vknee"], r["x_knee"], r["x_tr"]))
        L.append("*                          Jpeak M1 %.1f uA/um, M2 %.1f uA/um; M1 alone: knee %.3f V, Jsat %.1f uA/um"
                 % (r["j1"] * 1e6, r["j2"] * 1e6, r["knee1"], r["jsat1"] * 1e6))
    L.append("* load line, per side, Pout %.1f dBm, eta %.2f, kv %.2f, BVdss %.1f V:" % (POUT_DBM, ETA, KV, BVDSS))
    L.append("*   Vknee %.3f V  V1 %.3f V  Pd %.2f mW  I1 %.2f mA  Ropt %.2f ohm (%.1f ohm differential)"
             % (vknee, v1, pd * 1e3, i1 * 1e3, ropt, 2 * ropt))
    L.append("*   Ipeak %.2f mA  Iq %.2f mA  W1 >= %.1f um  W2 >= %.1f um"
             % (ipk * 1e3, iq * 1e3, ipk / j1, ipk / j2))
    L.append("* quiescent point, tt 3.3 V (design/stack_ac.sp): M1 gate %.3f V for Iq; at 2.45 GHz" % vgq)
    L.append("*   Cgd2 %.3f pF  Cg2 %.3f pF  Cdd %.3f pF  Cin(M1) %.3f pF  ->  Cb %.3f pF, Cout per drain %.3f pF"
             % (cgd2 * 1e12, cg2 * 1e12, cdd * 1e12, cin1 * 1e12, cb * 1e12, cout * 1e12))
    L.append("*   Cc %.3f pF (%.1f x Cin), Rcs %.0f ohm: tau %.2f ns;  Rb %.0f, Rg %.0f ohm: tau %.1f ns"
             % (cc_real * 1e12, CC_OVER_CIN, rcs, rcs * (cc_real + cin1) * 1e9, rb, rg,
                rpar * (cb_real + cg2 + C_G2_EST) * 1e9))
    L.append("* balun (Q %.0f per winding, k %.2f primary to secondary, kpp %.2f): efficiency %.3f into %.1f ohm differential" %
             (Q_L, K_EFF, KB_PP, eff, 2 * ropt))
    L.append("*   tuned with %.3f pF a drain to ground (Cout, the drawn core's wiring and the route) and %.3f pF between"
             " the drains" % (cdrain * 1e12, C_D_D * 1e12))
    L.append("*   and each drain's trap, %.2f nH with %.3f pF (notch %.3f GHz), %.3f pF at f0, and the damper's %.3f pF"
             % (TRAP_L * 1e9, trap_c * 1e12, 1 / (2 * math.pi * math.sqrt(TRAP_L * trap_c)) / 1e9,
                np.imag(ytrap) / W0 * 1e12, damp_c * 1e12))
    L.append("*   and the output's third-harmonic trap, %.2f nH with %.3f pF (notch %.3f GHz, %.3f GHz halfway to cap-high),"
             " %.3f pF at f0" % (TRAP3_L * 1e9, trap3_c * 1e12, 1 / (2 * math.pi * math.sqrt(TRAP3_L * trap3_c)) / 1e9,
                                 3 * FREQ / 1e9, np.imag(y3) / W0 * 1e12))
    P = []
    P.append(("w1", w1, "m1 width, um, %.2f x ipeak/jpeak for flat class-ab gain" % W1_FLAT))
    P.append(("nf1", nf1, "m1 fingers of %g um, nfr x mrep" % wf1))
    P.append(("w2", w2, "m2 width, um, %.1f x m1's ipeak/jpeak width" % R_W))
    P.append(("nf2", nf2, "m2 fingers of %g um, nfr x mrep" % wf2))
    P.append(("mrep", mrep, "replica ratio, iq = mrep x iref_core"))
    P.append(("nfr", NF_REP, "fingers of m1r"))
    P.append(("nf2r", NF_REP2, "fingers of m2r"))
    P.append(("w1r", w1r, "m1r width, w1 / mrep"))
    P.append(("w2r", w2r, "m2r width, nf2r / nfr x w2 / mrep"))
    P.append(("w2v", W2V, "chain thick diode, m2's threshold"))
    P.append(("w1v", W1V, "chain thin diode"))
    P.append(("nfc", NFC, "charge chain copies, on only in charge"))
    # In run (and in charge) the chain's diodes also carry both g2 nodes' Rb-Rg current, (VDD - vgr)/(Rb + Rg) each,
    # which the charge chain's do not: its diodes are narrower by that share, so both run at one density (vgrf = vgr).
    # At NFC x W2V, NFC x W1V vgrf sat 14 mV under vgr (ss_hot) and g2 came out of the charge 0.7 % low.
    share = 1 + 2 * R_CHAIN / (rval["rb"] + rval["rg"])
    P.append(("w2vf", round(NFC * W2V / share, 2), "charge chain thick diode, nfc x w2v / %.4f for the rb-rg share" % share))
    P.append(("w1vf", round(NFC * W1V / share, 2), "charge chain thin diode, nfc x w1v / %.4f" % share))
    for k in ("rb", "rg", "rcs", "rbc", "rgc", "rsf", "rgsw"):
        w, n, l = rgeo[k]
        P.append((k + "_w", w, "%s width, um, %s" % (k, res_model(w))))
        P.append((k + "_n", n, "%s units in parallel" % k))
        P.append((k + "_l", l, "%s unit length, um, %.1f ohm in all" % (k, rval[k])))
    for k in ("rbc", "rgc"):   # the charge chain's: NFC copies side by side
        w, n, l = rgeo[k]
        P.append((k + "f_n", NFC * n, "%sf units of %s_l in parallel, %.1f ohm" % (k, k, rval[k] / NFC)))
    P.append(("cb_n", cb_n, "cb units a side"))
    P.append(("cb_w", cb_s, "cb unit side, um, %.3f pF a side" % (cb_real * 1e12)))
    P.append(("cc_n", cc_n, "cc units a side"))
    P.append(("cc_w", cc_s, "cc unit side, um, %.3f pF a side" % (cc_real * 1e12)))
    if sum(SLICE_NF) != nf1 or min(SLICE_NF) < 1:
        die("slices %s do not split M1's %d fingers" % (SLICE_NF, nf1))
    for k, nf in enumerate(SLICE_NF):
        share = nf / nf1
        w = round(wf1 * nf, 2)
        jn = junction(w, nf)
        P.append(("nf1_%d" % k, nf, "slice %d, m1 fingers, %.3f of m1" % (k, share)))
        P.append(("w1_%d" % k, w, "slice %d, m1 width, um" % k))
        for name, value in zip(("ad", "as", "pd", "ps"), jn):
            P.append(("%s1_%d" % (name, k), value, "slice %d, m1 %s" % (k, name)))
        side = mim_array(cc_real * share)[1]
        P.append(("cc_w%d" % k, side, "slice %d, cc side, um, %.3f pF" % (k, mim_c(side, side) * 1e12)))
        if k > 0:   # slice 0 is off only in power-down, so it has no off branch
            side = mim_array(CD_OVER_CIN * cin1 * share + C_FC)[1]
            P.append(("cd_w%d" % k, side, "slice %d, off branch capacitor side, um, %.3f pF" % (k, mim_c(side, side) * 1e12)))
        n, l = res_geom(rcs / share, RES_WIDTH["rcs"])
        if n != 1:
            die("slice %d's rcs needs %d units" % (k, n))
        P.append(("rcs_l%d" % k, l, "slice %d, rcs length, um, %.0f ohm" % (k, res_value(RES_WIDTH["rcs"], n, l))))
        nsw = max(1, round(nf * SW_PER_FINGER / SW_FINGER))
        wsw = round(nsw * SW_FINGER, 2)
        jn = junction(wsw, nsw)
        P.append(("wsw_%d" % k, wsw, "slice %d, gate switch width, um" % k))
        P.append(("nsw_%d" % k, nsw, "slice %d, gate switch fingers" % k))
        for name, value in zip(("ad", "as", "pd", "ps"), jn):
            P.append(("%ssw_%d" % (name, k), value, "slice %d, gate switch %s" % (k, name)))
    yop = 1 / (1 / (1j * W0 * cc_real) + 1 / (1j * W0 * cin1 + 1 / rcs))
    # driver's tank: resonates op/on at 2.45 GHz with the drawn core's input (Cc with its wiring in series with
    # M1's gate and its wiring), the route and the driver's drain
    cg1 = cin1 + C_G1_VSS + 2 * C_G1_G1 + C_G1_X + len(SLICE_NF) * C_FC
    yopx = 1 / (1 / (1j * W0 * (cc_real + C_G1_OP)) + 1 / (1j * W0 * cg1 + 1 / rcs))
    copx = np.imag(yopx) / W0 + C_OP_VSS
    ctank = copx + C_ROUTE_OP + C_DRV_OUT + C_OP_SWITCH
    l_drv = 1 / (W0 ** 2 * ctank)
    P.append(("cin1", "%.4e" % cin1, "m1 input capacitance at iq, tt, F"))
    P.append(("cop", "%.4e" % (np.imag(yop) / W0), "capacitance at op/on, cc in series with cin1 || rcs, F"))
    P.append(("rop", "%.4e" % (1 / np.real(yop)), "parallel resistance at op/on, ohm"))
    P.append(("l_drv", "%.4e" % l_drv, "driver tank, H, for %.4f pF a side (core input %.4f, switches %.3f, route %.3f, driver %.3f)"
              % (ctank * 1e12, copx * 1e12, C_OP_SWITCH * 1e12, C_ROUTE_OP * 1e12, C_DRV_OUT * 1e12)))
    P.append(("lb_p", "%.4e" % lh, "balun primary half, H"))
    P.append(("lb_s", "%.4e" % ls, "balun secondary, H"))
    P.append(("kb_m", KB_M, "primary half to secondary, k %.2f for the whole primary" % K_EFF))
    P.append(("kb_pp", KB_PP, "primary half to half"))
    P.append(("cb_p", "%.4e" % cp, "primary tuning, dp-dn, F"))
    P.append(("cb_s", "%.4e" % cs, "secondary tuning, F"))
    P.append(("cbp_n", cbp_n, "primary tuning units in each of two halves in series"))
    P.append(("cbp_w", cbp_s, "primary tuning unit side, um, %.4f pF dp-dn" % (cp_real * 1e12)))
    P.append(("trap_l", "%.4e" % TRAP_L, "trap inductor, H"))
    P.append(("trap_w", trap_w, "trap mim side, um, %.4f pF" % (trap_c * 1e12)))
    P.append(("damp_w", damp_w, "damper mim side, um, %.4f pF a drain" % (damp_c * 1e12)))
    P.append(("damp_n", damp_n, "damper resistor units in parallel"))
    P.append(("damp_l", damp_l, "damper resistor unit length, um, %.1f ohm in all" % res_value(5.73, damp_n, damp_l)))
    P.append(("trap3_l", "%.4e" % TRAP3_L, "third-harmonic trap inductor, H"))
    P.append(("trap3_w", trap3_w, "third-harmonic trap mim side, um, %.4f pF" % (trap3_c * 1e12)))
    P.append(("cbs_n", cbs_n, "secondary tuning units"))
    P.append(("cbs_w", cbs_s, "secondary tuning unit side, um, %.4f pF" % (cs_real * 1e12)))
    for name, val, why in P:
        L.append("* %s" % why)
        L.append(".param %s = %s" % (name, val))
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as f:
        f.write("\n".join(L) + "\n")
    print("sizing: V1 %.3f V, Ropt %.1f ohm, W1 %g um, W2 %g um, M %d -> %s" % (v1, ropt, w1, w2, mrep, args.out))


if __name__ == "__main__":
    main()
