"""Plot of one drive run: electrode current and the two blocking-capacitor voltages.

    python3 -m tatsi.plot DRIVE_TXT OUT_PNG

DRIVE_TXT is the drive bench's drive.txt (ngspice wrdata). The plot shows the pulse's first
25 us and, below, a 2 us detail in the settled window, so that both capacitors can be seen
taking turns and emptying.
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tatsi.drive import T_WIN0, read_wrdata  # noqa: E402


def plot(src, dst, title="TATSI drive bench (make): tt, 50 kOhm, code 16; tatsi_out extracted, the rest schematic"):
    c = read_wrdata(src, ["ielec", "vc1", "vc2"])
    t = c["time"] * 1e6
    fig, ax = plt.subplots(3, 1, figsize=(7, 6.5), dpi=90)
    ax[0].plot(t, c["ielec"] * 1e6, lw=0.6)
    ax[0].set_ylabel("I(ELEC) [uA]")
    ax[0].set_title(title, fontsize=10)
    d = (t >= T_WIN0 * 1e6) & (t <= T_WIN0 * 1e6 + 2)
    ax[1].plot(t[d], c["ielec"][d] * 1e6, lw=0.8)
    ax[1].set_ylabel("I(ELEC) [uA]")
    ax[2].plot(t[d], c["vc1"][d], lw=0.8, label="V(C1)")
    ax[2].plot(t[d], c["vc2"][d], lw=0.8, label="V(C2)")
    ax[2].set_ylabel("V [V]")
    ax[2].set_xlabel("time [us]")
    ax[2].legend(loc="upper right", fontsize=8)
    for a in ax:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(dst)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m tatsi.plot DRIVE_TXT OUT_PNG")
    plot(sys.argv[1], sys.argv[2])
