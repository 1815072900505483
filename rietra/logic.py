"""Self-checking bench and reset test of rietra_ctrl under Icarus, printed as signoff figures."""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "rietra_ctrl.sv"
# bench name, source, and the summary lines it prints at its end
BENCHES = (
    ("bench", ROOT / "rtl" / "tb" / "rietra_ctrl_tb.sv", ("failures", "checks")),
    ("reset", ROOT / "rtl" / "tb" / "rietra_ctrl_reset_tb.sv", ("reset_unknowns",)),
)


class BenchError(RuntimeError):
    """A bench that did not compile, did not run to its end, or printed no clean summary."""


def summary(text: str, name: str) -> int:
    """The count on the one line "name = N" of a bench's output."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\b", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line: the bench did not reach its end")
    if len(lines) > 1:
        raise BenchError(f"'{name}' printed {len(lines)} times")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise BenchError(f"garbled summary line {lines[0]!r}")
    return int(match.group(1))


def tool(command: list[str], log: Path, folder: Path) -> str:
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {done.returncode}): {text.strip()[-400:]}; see {log}")
    return done.stdout


def run(folder: Path) -> dict[str, int]:
    """Compile and run both benches in folder, and return their summary counts."""
    figures = {}
    for name, source, counts in BENCHES:
        image = folder / f"{name}.vvp"
        image.unlink(missing_ok=True)
        # The RTL carries no timescale of its own, so Icarus's warning about it is left out.
        tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(RTL), str(source)],
             folder / f"{name}.compile.log", folder)
        output = tool(["vvp", "-n", str(image)], folder / f"{name}.log", folder)
        figures |= {count: summary(output, count) for count in counts}
    return figures


# The same form as session.fail. session is not imported, because it needs numpy and scikit-rf, which
# this bench does not use.
def fail(message: str) -> None:
    print(f"{Path(sys.argv[0]).name}: error: {message}", file=sys.stderr)
    sys.exit(1)


def main(argv: list[str]) -> None:
    folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else "")
    if not folder:
        fail("no run folder: SIGNOFF_DIR is unset and none was given")
    folder = Path(folder).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        figures = run(folder)
    except (BenchError, OSError) as error:
        fail(str(error))
    for name in ("failures", "reset_unknowns", "checks"):
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main(sys.argv)
