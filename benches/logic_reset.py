# ----------------------------------------------------------------------------
#  logic_reset.py    outputs of snib_ctrl left unknown by reset
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

import sim

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / (name + ".sv") for name in
       ("snib_clock_gate", "snib_sync", "snib_reset_sync", "snib_fb_domain", "snib_phase", "snib_trim",
        "snib_regs", "snib_seq", "snib_ctrl")]
BENCH = ROOT / "benches" / "logic_reset_tb.sv"
RESULT = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class ResetError(Exception):
    pass


def unknown_outputs(workdir, sources=RTL):
    """Outputs unknown in reset, at release or 2 us after, with clk_ref running."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "logic_reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)]
                           + [str(path) for path in sources] + [str(BENCH)],
                           capture_output=True, text=True, timeout=120)
    (workdir / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ResetError("iverilog failed\n" + build.stderr)

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            timeout=120, cwd=workdir)
    (workdir / "vvp.log").write_text(result.stdout + result.stderr)
    found = RESULT.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1:
        raise ResetError("simulation failed or printed no single count\n" + result.stdout)
    return int(found[0])


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    if not workdir:
        sys.exit("logic_reset: SIGNOFF_DIR unset, not run by signoff")
    try:
        count = unknown_outputs(workdir)
    except (ResetError, OSError, subprocess.SubprocessError) as error:
        sys.exit("logic_reset: %s" % error)
    print("unknown_outputs = %d" % count)
    sim.report_cpu()


if __name__ == "__main__":
    main()
