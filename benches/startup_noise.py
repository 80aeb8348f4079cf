# ==============================================================================
# startup_noise.py : noise current of the start-up bench, from .noise
# ==============================================================================
# Runs .noise on the VCO at tt with EN low at the start-up bench's point, with
# a 1 A current across OUTN and OUTP as the input. inoise_spectrum is then the
# tank's equivalent parallel noise current, taken at the resonance where the
# impedance's imaginary part crosses zero. A white Gaussian sequence of that
# density, one sample each 10 ps (white to 50 GHz), covers the bench from the
# EN edge to its end and is written to benches/startup/noise.txt.
#
#     python benches/startup_noise.py [--seed N] [--output FILE]

import argparse
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

import numpy                                        # noqa: E402

from rakcell import bench, startup                  # noqa: E402

SEED      = 16                 # fixed
RUNS      = ROOT / "build" / "benches" / "startup_noise"
CORNER    = "tt"
SWEEP     = (1.5e9, 3.5e9)     # Hz
POINTS    = 2001               # 1 MHz apart
BOLTZMANN = 1.380649e-23       # J/K

# the start-up bench's point with EN held low; test_startup holds it to the deck
CIRCUIT = """\
VDD   vdd   0 dc {vdd}
VEN   en    0 dc 0
VT    vtune 0 dc 0
VB0   b0    0 dc {vdd}
VB1   b1    0 dc {vdd}
VBIAS vbias 0 dc 1.05
VGATE vgate 0 dc 0.3
IREF  iref  0 dc 96u
XDUT  vdd 0 en vtune b0 b1 outp outn iref vbias vgate vco
CLP   outp 0 100f
CLN   outn 0 100f
"""

CONTROL = f"""\
IIN   outn outp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
ac lin {POINTS} {SWEEP[0]!r} {SWEEP[1]!r}
let zr = real(v(outp) - v(outn))
let zi = imag(v(outp) - v(outn))
wrdata impedance.txt zr zi
noise v(outp,outn) IIN lin {POINTS} {SWEEP[0]!r} {SWEEP[1]!r}
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""

# header keys of the written file, in order
KEYS = ("seed", "step_s", "density_a_rthz", "resonance_hz", "run")


class NoiseError(RuntimeError):
    """A density that cannot be found or a noise file that cannot be read."""


# ------------------------------------------------------------------------------
# Density
# ------------------------------------------------------------------------------

def resonance(rows):
    """Frequency where the impedance's imaginary part falls through zero; one crossing only."""
    found = []
    for (f0, _, x0), (f1, _, x1) in zip(rows, rows[1:]):
        if x0 > 0 >= x1:
            found.append(f0 + (f1 - f0) * x0 / (x0 - x1))
    if len(found) != 1:
        shown = ", ".join(f"{f / 1e9:.4f}" for f in found) or "none"
        raise NoiseError(f"the impedance's imaginary part falls through zero {len(found)} times "
                         f"from {rows[0][0] / 1e9:g} to {rows[-1][0] / 1e9:g} GHz (at {shown} GHz), not once")
    return found[0]


def density_at(rows, frequency, name="inoise_spectrum"):
    """NAME at FREQUENCY by linear interpolation; outside the sweep or not positive fails."""
    for (f0, d0), (f1, d1) in zip(rows, rows[1:]):
        if f0 <= frequency <= f1:
            density = d0 + (d1 - d0) * (frequency - f0) / (f1 - f0)
            if not (math.isfinite(density) and density > 0):
                raise NoiseError(f"{name} is {density!r} at {frequency / 1e9:.4f} GHz")
            return density
    raise NoiseError(f"{frequency / 1e9:.4f} GHz is outside the sweep of {name}")


def measure(folder=RUNS):
    """(density A/rtHz, resonance Hz, resistance ohm) of the tank with EN low at tt, run in FOLDER."""
    folder = pathlib.Path(folder)
    deck = startup.deck(f"* tank noise with EN low\n{CIRCUIT}{CONTROL}", CORNER, folder)
    (folder / "impedance.txt").unlink(missing_ok=True)
    noise = bench.table(bench.run_deck(deck, folder, "noise.txt"), 2, "noise.txt")
    try:
        lines = (folder / "impedance.txt").read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"ngspice wrote no impedance: {error}") from None
    impedance = bench.table(lines, 3, "impedance.txt")
    frequency = resonance(impedance)
    resistance = density_at([(f, r) for f, r, _ in impedance], frequency, "the impedance's real part")
    return density_at(noise, frequency), frequency, resistance


# ------------------------------------------------------------------------------
# Sequence and file
# ------------------------------------------------------------------------------

def sequence(density, seed, step=startup.STEP, count=None):
    """White Gaussian samples of DENSITY (A/rtHz, one-sided) at STEP; deviation density / sqrt(2 step)."""
    if count is None:
        count = round((startup.STOP - startup.EDGE_START) / step)
    generator = numpy.random.default_rng(seed)
    return generator.normal(0.0, density / math.sqrt(2 * step), count)


def text(density, frequency, seed, run, step=startup.STEP):
    """The noise file: header, zero up to the EN edge, then one sample each STEP to the bench's end."""
    values = sequence(density, seed, step)
    lines = ["# noise.txt : differential noise current of benches/startup.sp",
             "# generated by benches/startup_noise.py; do not edit, run it again",
             "# white Gaussian, deviation density / sqrt(2 step), from numpy default_rng(seed)",
             f"# density is inoise_spectrum of .noise at the tank's resonance, EN low, {CORNER}",
             f"# seed            {seed}",
             f"# step_s          {step!r}",
             f"# density_a_rthz  {density!r}",
             f"# resonance_hz    {frequency!r}",
             f"# run             {run}",
             "# time (s), current into OUTP out of OUTN (A)",
             "0 0",
             f"{startup.EDGE_START:.8e} 0"]
    for index, value in enumerate(values, 1):
        lines.append(f"{startup.EDGE_START + index * step:.8e} {value:.7e}")
    return "\n".join(lines) + "\n"


def read(path):
    """(header, times, values) of a noise file; a missing key or bad row fails."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    header, times, values = {}, [], []
    for number, line in enumerate(lines, 1):
        if line.startswith("#"):
            words = line[1:].split(None, 1)
            if len(words) == 2 and words[0] in KEYS:
                header[words[0]] = words[1].strip()
            continue
        words = line.split()
        try:
            time, value = (float(word) for word in words)
        except ValueError:
            raise NoiseError(f"{path}:{number}: cannot read {line!r}") from None
        times.append(time)
        values.append(value)
    missing = [key for key in KEYS if key not in header]
    if missing:
        raise NoiseError(f"{path}: header lacks {', '.join(missing)}")
    if not values:
        raise NoiseError(f"{path}: no samples")
    return header, times, values


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="noise current of the start-up bench")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--output", type=pathlib.Path, default=startup.NOISE)
    arguments = parser.parse_args(argv)
    run = bench.run_name("startup_noise", ROOT)
    try:
        density, frequency, resistance = measure()
    except (bench.SimulationError, NoiseError) as error:
        print(f"startup_noise: {error}", file=sys.stderr)
        return 2

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text(density, frequency, arguments.seed, run))
    deviation = density / math.sqrt(2 * startup.STEP)
    print(f"startup_noise: resonance {frequency / 1e9:.5f} GHz, density {density * 1e12:.4f} pA/rtHz, "
          f"deviation {deviation * 1e6:.4f} uA at {startup.STEP * 1e12:g} ps, seed {arguments.seed}")
    thermal = math.sqrt(4 * BOLTZMANN * (bench.CORNERS[CORNER]["temp"] + 273.15) / resistance)
    print(f"startup_noise: the tank's {resistance:.1f} ohm at resonance alone would give {thermal * 1e12:.4f} pA/rtHz")
    print(f"startup_noise: wrote {arguments.output} from run {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
