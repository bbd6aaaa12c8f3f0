#!/usr/bin/env python3
"""Corner trim search at the corner, on the blocks at 18 dB."""
import pathlib
import re
import sys
import time

# Keep Python's bytecode out of the project, so the run writes only to its own folder.
sys.dont_write_bytecode = True
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.response import TARGET_CORNER_HZ, magnitude_db, nearest_code, response_figures  # noqa: E402
from measure.table import MeasureError, read_columns  # noqa: E402
from spice_command import BenchError, environment, run_ngspice  # noqa: E402

SPICE_INIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
TRIM_CODES = range(8)
REPORTED_CODES = (0, 3, 7)

BODY = """
* supply and reference
vdd vdd 0 {vdd}
iref vdd ibias dc 1u

* source and load
vsrc src 0 dc {0.361*vdd} ac 1
rsrc src inp 10k
cload out 0 2p

* leg pins driven directly, 18 dB
vleg0 leg_on0 0 dc 0
vleg1 leg_on1 0 dc 0
vleg2 leg_on2 0 dc 0

* trim pins driven directly, the reset code 3 for the operating point
vtrim0 trim_on0 0 dc {vdd}
vtrim1 trim_on1 0 dc {vdd}
vtrim2 trim_on2 0 dc 0

* blocks as in pga_top
xbias vdd 0 ibias ib_s1 ib_sk ib_vcm ib_s1_q ib_sk_q pga_bias
xvcm vdd 0 ib_vcm vcm vcm trip_lo low_lo low_hi trip_hi pga_vcm
xstage1 vdd 0 inp vcm ib_s1 leg_on0 leg_on1 leg_on2 trim_on0 trim_on1 trim_on2 s1_out s1_out pga_stage1
xsk vdd 0 s1_out ib_sk trim_on0 trim_on1 trim_on2 out out pga_sk

.control
set num_threads=1
save v(out) v(vcm) v(vdd) vdd#branch
op

* check the operating point
let vcm_error = v(vcm) - 0.361 * v(vdd)
let supply_ua = -i(vdd) * 1e6
let out_error = v(out) - v(vcm)
echo "op: supply $&supply_ua uA, vcm $&v(vcm) V, out $&v(out) V"
if supply_ua < 25 | supply_ua > 80 | abs(vcm_error) > 0.03 | abs(out_error) > 0.05
  echo "operating point wrong, run void"
  quit 1
end
set supply = "$&v(vdd)"
"""


def say(text):
    print(f"trim: {text}", flush=True)


def deck(settings):
    """One deck that runs the ac response at every trim code in turn."""
    includes = [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]]
    lines = [f"knitpga corner trim search at 18 dB, {settings['SIGNOFF_CORNER']}"]
    lines += [f".include {path}" for path in includes]
    lines += BODY.splitlines()
    for code in TRIM_CODES:
        lines += ["", f"* trim code {code}"]
        for bit in range(3):
            level = "$supply" if (code >> bit) & 1 else "0"
            lines.append(f"alter vtrim{bit} dc = {level}")
        lines += ["ac dec 50 1k 10meg", f"wrdata trim_{code}.txt v(out)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(run, settings):
    (run / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    text = run_ngspice(run, "trim_codes", deck(settings), [f"trim_{code}.txt" for code in TRIM_CODES], say)
    operating_point = re.search(r"^op: .*$", text, re.MULTILINE)
    if operating_point:
        say(operating_point.group(0))

def measure_codes(run):
    """The ac figures at every trim code."""
    figures = {}
    for code in TRIM_CODES:
        frequency, real, imaginary = read_columns(run / f"trim_{code}.txt", 3)
        figures[code] = response_figures(frequency, magnitude_db(real + 1j * imaginary))
        say(f"code {code}: upper corner {figures[code]['f_high_khz']:.1f} kHz, "
            f"lower corner {figures[code]['f_low_khz']:.2f} kHz, gain {figures[code]['gain_100k_db']:.2f} dB, "
            f"2 MHz attenuation {figures[code]['atten_2m_db']:.2f} dB")
    return figures


def main():
    start = time.monotonic()
    try:
        settings = environment()
        run = pathlib.Path(settings["SIGNOFF_DIR"])
        simulate(run, settings)
        figures = measure_codes(run)
        code = nearest_code({code: figures[code]["f_high_khz"] * 1e3 for code in TRIM_CODES})
    except (BenchError, MeasureError) as error:
        sys.exit(f"trim: {error}")
    say(f"code {code} is nearest {TARGET_CORNER_HZ / 1e3:.0f} kHz, {time.monotonic() - start:.0f} s in all")
    print(f"trim_code = {code}")
    for name in ("f_high_khz", "f_low_khz", "gain_100k_db", "atten_2m_db"):
        print(f"{name} = {figures[code][name]:.4f}")
    for reported in REPORTED_CODES:
        print(f"f_high_code{reported}_khz = {figures[reported]['f_high_khz']:.4f}")


if __name__ == "__main__":
    main()
