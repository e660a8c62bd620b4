"""Cross-check of the Tcl Rollett K, |delta|, noise parameters and 50 ohm noise figure against scikit-rf on the same Touchstone files."""
import json
import pathlib
import subprocess
import sys

import numpy as np
import skrf

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOLERANCE = 1e-6

TCL = r"""
source [file join [lindex $argv 0] measure touchstone.tcl]
source [file join [lindex $argv 0] measure stability.tcl]
source [file join [lindex $argv 0] measure cascade.tcl]
set data [touchstone::read_s2p [lindex $argv 1]]
set rows {}
foreach point [dict get $data s] {
    lassign $point s11 s21 s12 s22
    lappend rows "\[[stability::rollett_k $s11 $s21 $s12 $s22], [cx::abs [stability::delta $s11 $s21 $s12 $s22]]\]"
}
set noise {}
set nf50 {}
foreach row [dict get $data noise] {
    lappend noise "\[[join $row ,]\]"
    set parameters [touchstone::noise_parameters $row [dict get $data z0]]
    set correlation [cascade::correlation [dict get $parameters fmin] [dict get $parameters rn] [dict get $parameters yopt]]
    lappend nf50 [noise::db [cascade::noise_factor $correlation {50.0 0.0}]]
}
puts "{\"k\": \[[join $rows ,]\], \"noise\": \[[join $noise ,]\], \"nf50\": \[[join $nf50 ,]\]}"
"""


def tcl_read(path):
    output = subprocess.run(["tclsh", "/dev/stdin", str(ROOT), str(path)], input=TCL,
                            capture_output=True, text=True, check=True).stdout
    return json.loads(output)


def tcl_figures(path):
    return np.array(tcl_read(path)["k"])


# NFmin in dB, Gamma_opt as re and im, Rn over z0, at the noise points; scikit-rf gives its noise
# on the S-parameter grid, so every noise frequency must be an S-parameter point too
def noise_columns(rows):
    rows = np.array(rows)
    gamma = rows[:, 2] * np.exp(1j * np.radians(rows[:, 3]))
    return rows[:, 0], np.column_stack([rows[:, 1], gamma.real, gamma.imag, rows[:, 4]])


# The same columns from scikit-rf, and the noise figure in dB that a 50 ohm source sees (Network.nf
# gives the noise factor)
def skrf_noise(network, freq_ghz):
    index = [int(np.argmin(np.abs(network.f - f * 1e9))) for f in freq_ghz]
    if any(abs(network.f[i] - f * 1e9) > 1e-3 for i, f in zip(index, freq_ghz)):
        raise ValueError("a noise frequency is no S-parameter point")
    # outside the noise band scikit-rf fills in values that warn; only the noise points are kept
    with np.errstate(invalid="ignore", divide="ignore"):
        gamma = network.g_opt[index]
        nfmin_db = network.nfmin_db[index]
        rn = network.rn[index]
        nf50_db = 10.0 * np.log10(network.nf(50.0)[index])
    z0 = np.real(network.z0[index, 0])
    return np.column_stack([nfmin_db, gamma.real, gamma.imag, rn / z0]), nf50_db


def skrf_figures(path):
    network = skrf.Network(str(path))
    s = network.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    return np.column_stack([network.stability, np.abs(delta)])


def main(paths):
    if not paths:
        print("skrf_check: no Touchstone file given", file=sys.stderr)
        return 2
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        print(f"skrf_check: missing {', '.join(missing)}", file=sys.stderr)
        return 1
    worst = 0.0
    for path in paths:
        read = tcl_read(path)
        ours = np.array(read["k"])
        theirs = skrf_figures(path)
        if ours.shape != theirs.shape:
            print(f"{path}: {ours.shape[0]} points in Tcl, {theirs.shape[0]} in scikit-rf")
            return 1
        error = float(np.max(np.abs(ours - theirs)))
        worst = max(worst, error)
        print(f"{path.parent.name}/{path.name}: {len(ours)} points, greatest difference in K or |delta| {error:.3g}")

        network = skrf.Network(str(path))
        if not read["noise"] and not network.noisy:
            continue
        if not read["noise"] or not network.noisy:
            print(f"{path}: a noise section in only one of Tcl and scikit-rf")
            return 1
        freq_ghz, ours = noise_columns(read["noise"])
        if len(network.noise_freq.f) != len(freq_ghz):
            print(f"{path}: {len(freq_ghz)} noise points in Tcl, {len(network.noise_freq.f)} in scikit-rf")
            return 1
        theirs, nf50_db = skrf_noise(network, freq_ghz)
        error = float(np.max(np.abs(ours - theirs)))
        nf50_error = float(np.max(np.abs(np.array(read["nf50"]) - nf50_db)))
        worst = max(worst, error, nf50_error)
        print(f"{path.parent.name}/{path.name}: {len(freq_ghz)} noise points, "
              f"greatest difference in NFmin (dB), Gamma_opt or Rn/z0 {error:.3g}, in NF at 50 ohm {nf50_error:.3g} dB; "
              f"NF at 50 ohm at {freq_ghz[-1]:g} GHz {nf50_db[-1]:.4f} dB")
    print(f"scikit-rf {skrf.__version__}: greatest difference {worst:.3g} against {TOLERANCE:g}")
    return 0 if worst <= TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main([pathlib.Path(p) for p in sys.argv[1:]]))
