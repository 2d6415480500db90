#!/usr/bin/env python3
"""Channel figures and the fit behind channel/chan3.sp.

  plot_channel.py --fit
      From the interposer cross-section: per-unit-length R, L, G, C (closed forms, the
      same as in the comments of channel/chan3.sp), the least-squares fit of the skin and
      dielectric branches, and the single-line RLGC insertion loss at 8 GHz. Prints the
      .param values that channel/chan3.sp carries.

  plot_channel.py S_FILE [PNG]
      Draws S21, NEXT and FEXT in dB to 30 GHz from the wrdata file of benches/chan_ac.sp
      (f, re, im for chan3 S21, NEXT, FEXT, chan1 S21), with the 8 GHz point marked and
      the single-line RLGC target beside chan1's S21 (the fit's check: largest difference
      printed). PNG defaults to doc/channel_loss.png.
"""
import os
import sys

import numpy as np

MU0 = 4e-7 * np.pi
C0 = 2.998e8

# cross-section (channel/chan3.sp, doc/channel.md)
RHO = 1.72e-8     # Cu, ohm m
W = 2.0e-6        # strip width
T = 1.05e-6       # strip thickness
H_DIEL = 2.1e-6  # SiO2 between strip bottom and ground plane
S = 2.0e-6        # signal spacing (pitch W + S)
ER = 3.9
TAND = 0.004
LENGTH = 2e-3
FK = np.array([3e9, 10e9, 30e9])  # skin branch corners
FG = np.array([2e9, 8e9, 32e9])   # dielectric branch corners


def per_unit_length():
    """Self and mutual L, C per metre for N1 DQ N2 with the shields taken out."""
    dw = (T / np.pi) * (1 + np.log(2 * H_DIEL / T))
    u = (W + dw) / H_DIEL
    z_strip = 120 * np.pi / np.sqrt(ER) / (u + 1.393 + 0.667 * np.log(u + 1.444))
    l_self = z_strip * np.sqrt(ER) / C0
    hc = H_DIEL + T / 2
    pitch = W + S
    x = np.arange(5) * pitch           # G0 N1 DQ G1 N2
    lm = np.empty((5, 5))
    for i in range(5):
        for j in range(5):
            lm[i, j] = l_self if i == j else MU0 / (4 * np.pi) * np.log(1 + (2 * hc / (x[i] - x[j])) ** 2)
    sig, sh = [1, 2, 4], [0, 3]
    lr = lm[np.ix_(sig, sig)] - lm[np.ix_(sig, sh)] @ np.linalg.inv(lm[np.ix_(sh, sh)]) @ lm[np.ix_(sh, sig)]
    cr = (ER / C0 ** 2) * np.linalg.inv(lr)
    rdc = RHO / (W * T)
    ks = np.sqrt(np.pi * MU0 * RHO) * (1 / (W + T) + 1 / (2 * np.pi * hc))
    return dict(z_strip=z_strip, dw=dw, u=u, l_self=l_self, L=lr, C=cr, rdc=rdc, ks=ks)


def r_of_f(p, f):
    return np.sqrt(p["rdc"] ** 2 + p["ks"] ** 2 * f)


def g_of_f(p, f):
    return 2 * np.pi * f * p["C"][1, 1] * TAND


def fit_branches(p):
    f = np.logspace(np.log10(3e8), np.log10(3e10), 300)
    r = r_of_f(p, f)
    x = f[:, None] / FK[None, :]
    a = x ** 2 / (1 + x ** 2)
    rk = np.linalg.lstsq(a / r[:, None], (r - p["rdc"]) / r, rcond=None)[0]
    r_err = np.max(np.abs((p["rdc"] + a @ rk) / r - 1))
    g = g_of_f(p, f)
    xg = f[:, None] / FG[None, :]
    ag = xg ** 2 / (1 + xg ** 2)
    gk = np.linalg.lstsq(ag, g, rcond=None)[0]
    g_err = np.max(np.abs(ag @ gk / g - 1)[f > 3e9])
    x8 = 8e9 / FK
    lint8 = (rk * x8 / (1 + x8 ** 2)).sum() / (2 * np.pi * 8e9)
    return rk, gk, lint8, r_err, g_err


def s21_line(f, r, l, g, c, length=LENGTH, zref=50.0):
    w = 2 * np.pi * f
    z = r + 1j * w * l
    y = g + 1j * w * c
    gam = np.sqrt(z * y)
    zc = np.sqrt(z / y)
    a = np.cosh(gam * length)
    b = zc * np.sinh(gam * length)
    cc = np.sinh(gam * length) / zc
    return 2 / (2 * a + b / zref + cc * zref)


def target_s21(f):
    p = per_unit_length()
    return s21_line(f, r_of_f(p, f), p["L"][1, 1], g_of_f(p, f), p["C"][1, 1])


def do_fit():
    p = per_unit_length()
    lr, cr = p["L"], p["C"]
    rk, gk, lint8, r_err, g_err = fit_branches(p)
    il8 = -20 * np.log10(abs(target_s21(np.array([8e9]))[0]))
    print(f"* strip: dw = {p['dw']*1e6:.3f} um, u = {p['u']:.3f}, Z0 = {p['z_strip']:.2f} ohm, "
          f"L_self = {p['l_self']*1e9:.1f} nH/m")
    print(f"* L (nH/m) = {np.array2string(lr*1e9, precision=2)}")
    print(f"* C (pF/m) = {np.array2string(cr*1e12, precision=2)}")
    print(f"* k12 = {lr[0,1]/lr[1,1]:.4f}, k23 = {lr[1,2]/lr[1,1]:.4f}, k13 = {lr[0,2]/lr[1,1]:.4f}")
    print(f"* sqrt(L22/C22) = {np.sqrt(lr[1,1]/cr[1,1]):.2f} ohm, delay = "
          f"{LENGTH*np.sqrt(lr[1,1]*cr[1,1])*1e12:.2f} ps")
    print(f"* R(8 GHz) = {r_of_f(p, 8e9)*1e-3:.2f} ohm/mm, G(8 GHz) = {g_of_f(p, 8e9)*1e3:.1f} mS/m")
    print(f"* skin fit error {r_err*100:.1f} %, dielectric fit error above 3 GHz {g_err*100:.1f} %")
    print(f"* single-line RLGC target: IL(8 GHz) = {il8:.3f} dB")
    print(f".param chan_ls    = {lr[1,1]*1e9:.1f}n")
    print(f".param chan_lm12  = {lr[0,1]*1e9:.1f}n")
    print(f".param chan_lm23  = {lr[1,2]*1e9:.1f}n")
    print(f".param chan_lm13  = {lr[0,2]*1e9:.1f}n")
    print(f".param chan_cs    = {cr[1,1]*1e12:.1f}p")
    print(f".param chan_cm12  = {-cr[0,1]*1e12:.1f}p")
    print(f".param chan_cm23  = {-cr[1,2]*1e12:.1f}p")
    print(f".param chan_cm13  = {-cr[0,2]*1e12:.1f}p")
    print(f".param chan_rdc   = {p['rdc']:.0f}")
    for i in range(3):
        print(f".param chan_rk{i+1} = {rk[i]:.1f}  chan_fk{i+1} = {FK[i]/1e9:g}g")
    for i in range(3):
        print(f".param chan_gk{i+1} = {gk[i]*1e3:.2f}m chan_fg{i+1} = {FG[i]/1e9:g}g")
    print(f".param chan_lint8 = {lint8*1e9:.1f}n")


def read_wrdata(path):
    d = np.loadtxt(path)
    f = d[:, 0]
    cols = [d[:, 3 * k + 1] + 1j * d[:, 3 * k + 2] for k in range(d.shape[1] // 3)]
    return f, cols


def do_plot(sfile, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f, cols = read_wrdata(sfile)
    keep = f <= 30e9
    f = f[keep]
    db = [20 * np.log10(np.abs(c[keep])) for c in cols]
    tgt = 20 * np.log10(np.abs(target_s21(f)))
    i8 = np.argmin(np.abs(f - 8e9))
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    ax1.plot(f / 1e9, db[0], color="C0", label="chan3 victim, neighbours terminated")
    if len(db) > 3:
        ax1.plot(f / 1e9, db[3], color="C3", label="chan1 (single line)")
    ax1.plot(f / 1e9, tgt, color="k", ls=":", label="RLGC target, single line")
    ax1.plot([8], [db[0][i8]], "ko")
    ax1.annotate(f"{db[0][i8]:.2f} dB at 8 GHz", (8, db[0][i8]), textcoords="offset points",
                 xytext=(6, -14))
    ax1.set_ylim(-5, 0)
    ax1.set_ylabel("S21 (dB)")
    ax1.set_title("2 mm interposer line, 50 ohm ends, tt (benches/chan_ac.sp)", fontsize=10)
    ax1.grid(True, alpha=0.3)
    ax1.legend(loc="lower left", fontsize=8)
    if len(db) > 2:
        ax2.plot(f / 1e9, db[1], color="C1", label="NEXT, N1 to DQ")
        ax2.plot(f / 1e9, db[2], color="C2", label="FEXT, N1 to DQ")
        ax2.axvline(8, color="k", lw=0.5)
    ax2.set_ylim(-60, -10)
    ax2.set_xlim(0, 30)
    ax2.set_xlabel("frequency (GHz)")
    ax2.set_ylabel("crosstalk (dB)")
    ax2.grid(True, alpha=0.3)
    ax2.legend(loc="lower right", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png} ({os.path.getsize(png)//1024} kB)")
    print(f"plot_s21_8g_db = {db[0][i8]:.3f}")
    print(f"target_s21_8g_db = {tgt[i8]:.3f}")
    if len(db) > 3:
        print(f"chan1_s21_8g_db = {db[3][i8]:.3f}")
        for fmax in (16e9, 30e9):
            band = f <= fmax
            print(f"chan1_target_max_diff_{fmax/1e9:.0f}g_db = {np.max(np.abs(db[3] - tgt)[band]):.3f}")


def main():
    if len(sys.argv) == 2 and sys.argv[1] == "--fit":
        do_fit()
        return
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    png = sys.argv[2] if len(sys.argv) == 3 else os.path.join(root, "doc", "channel_loss.png")
    do_plot(sys.argv[1], png)


if __name__ == "__main__":
    main()
