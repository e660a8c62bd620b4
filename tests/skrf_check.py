"""Cross-check of the Tcl Rollett K and |delta| against scikit-rf on the same Touchstone files."""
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
set data [touchstone::read_s2p [lindex $argv 1]]
set rows {}
foreach point [dict get $data s] {
    lassign $point s11 s21 s12 s22
    lappend rows "\[[stability::rollett_k $s11 $s21 $s12 $s22], [cx::abs [stability::delta $s11 $s21 $s12 $s22]]\]"
}
puts "\[[join $rows ,]\]"
"""


def tcl_figures(path):
    output = subprocess.run(["tclsh", "/dev/stdin", str(ROOT), str(path)], input=TCL,
                            capture_output=True, text=True, check=True).stdout
    return np.array(json.loads(output))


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
        ours = tcl_figures(path)
        theirs = skrf_figures(path)
        if ours.shape != theirs.shape:
            print(f"{path}: {ours.shape[0]} points in Tcl, {theirs.shape[0]} in scikit-rf")
            return 1
        error = float(np.max(np.abs(ours - theirs)))
        worst = max(worst, error)
        print(f"{path.parent.name}/{path.name}: {len(ours)} points, greatest difference in K or |delta| {error:.3g}")
    print(f"scikit-rf {skrf.__version__}: greatest difference {worst:.3g} against {TOLERANCE:g}")
    return 0 if worst <= TOLERANCE else 1


if __name__ == "__main__":
    sys.exit(main([pathlib.Path(p) for p in sys.argv[1:]]))
