"""Generates the .s2p test cases in this folder; run it from anywhere to rewrite them."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "! Rietra test case\n# GHz S RI R 50\n"
POINTS = 11


def data_line(k: int, stop_ghz: float = 2.5) -> str:
    freq_ghz = 2.4 + (stop_ghz - 2.4) * k / (POINTS - 1)
    # S11, S21, S12, S22 as (real, imaginary); every one differs so a swapped port shows
    values = (0.01 * k, 0.02, 0.5, 0.01 * k, 0.4, -0.01 * k, -0.02, 0.03)
    return f"{freq_ghz:.6f} " + " ".join(f"{value + 0.0:.4f}" for value in values) + "\n"


def main() -> None:
    good = HEADER + "".join(data_line(k) for k in range(POINTS))
    lines = good.splitlines(keepends=True)
    cases = {
        "good.s2p": good,
        # cut inside the eighth data line, no line end
        "cut_mid_line.s2p": "".join(lines[:9]) + lines[9][:30],
        # cut inside the last number of the last line, still nine numbers
        "cut_in_last_number.s2p": good[:-3],
        "cut_at_line.s2p": "".join(lines[:9]),
        "garbled.s2p": "".join(lines[:5]) + lines[5].replace("0.5000", "0.5OO0") + "".join(lines[6:]),
        "wrong_stop.s2p": HEADER + "".join(data_line(k, stop_ghz=2.6) for k in range(POINTS)),
        "no_option_line.s2p": "".join(line for line in lines if not line.startswith("#")),
    }
    for name, text in cases.items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
