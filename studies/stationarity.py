#!/usr/bin/env python3
# =============================================================================
# stationarity.py : two consecutive analysis windows of the ssb run at typical
# =============================================================================
import os
import sys

# one BLAS thread, set before numpy loads
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

from common import DIVIDER_STATE, PDK, ROOT, STIMULUS, TOP, write_spiceinit  # noqa: E402
from roamix.measure import sideband_suppression  # noqa: E402
from roamix.spice import read_wrdata, run_ngspice  # noqa: E402

F_LO = 5.25e9
F_BB = 120e6
WINDOW = 2 / F_BB
CELLS = ["roamix_bias", "roamix_core", "roamix_mixer", "roamix_trimdac", "roamix_outbuf"]

DECK = """roamix ssb run over two consecutive windows, typical
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd = 2.5
.option method=gear reltol=1e-4
{cells}
.include {top}
.param fclk = 10.5e9
.param fbb  = 120e6
.param abb  = 0.075
.param bbcm = 1.3
.param dci  = 0
.param dcq  = 0
.param ph   = 16
.param gn   = 16
Vpd   pd   0 0
.include {stimulus}
.include {state}
.control
save v(outp) v(outn)
tran 1p {stop} 0 2p
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata stationarity.txt vout
.endc
.end
"""


def main():
    work = os.path.join(ROOT, "build", "stationarity")
    os.makedirs(work, exist_ok=True)
    write_spiceinit(work)
    with open(os.path.join(work, ".spiceinit"), "a") as handle:
        handle.write(f"setcs sourcepath = ( {PDK}/libs.tech/ngspice/models )\n")
    cells = "\n".join(f".include {ROOT}/circuit/{cell}.spice" for cell in CELLS)
    deck = DECK.format(cells=cells, top=TOP, stimulus=STIMULUS, state=DIVIDER_STATE,
                       stop=f"{2e-9 + 2 * WINDOW + 0.05e-9:.4e}")
    with open(os.path.join(work, "stationarity.sp"), "w") as handle:
        handle.write(deck)
    run_ngspice("stationarity.sp", work, timeout_s=3600)
    wave = read_wrdata(os.path.join(work, "stationarity.txt"), ["vout"])
    first = sideband_suppression(wave["time"], wave["vout"], F_LO, F_BB, 2e-9)
    second = sideband_suppression(wave["time"], wave["vout"], F_LO, F_BB, 2e-9 + WINDOW)
    print(f"window 1 (2.0 to 18.7 ns): {first[0]:.2f} dBc, wanted {abs(first[1]) * 1e3:.2f} mV")
    print(f"window 2 (18.7 to 35.3 ns): {second[0]:.2f} dBc, wanted {abs(second[1]) * 1e3:.2f} mV")
    print(f"difference: {second[0] - first[0]:+.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
