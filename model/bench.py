import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))
import trim  # noqa: E402

# TRANSFER
BOTTOM_C = -50.0
SPAN_K = 165.0
FULL_SCALE = 960

# RUNS
REFERENCE_C = 25.0
SWEEP_C = [-40.0 + 5.0 * step for step in range(30)]      # -40 to 105 C
CORE_C = [-40.0, 105.0]                                     # core terms, linear between
RESOLUTION_FRAMES = 64
NOMINAL_WORD = 16
RTL = ["rtl/vt_seq.sv", "rtl/vt_sar.sv", "rtl/vt_dec.sv", "rtl/vt_ctrl.sv"]
MODEL = ["model/veetad_model.sv", "model/veetad_run.sv"]

LINE = re.compile(r"(conversion|frame) (\d+) (\d+)(?: ([01]))?")


class BenchError(Exception):
    """The bench cannot give its figures."""


# READINGS
def temperature_c(dout):
    return BOTTOM_C + dout * SPAN_K / FULL_SCALE


def parse_run(text):
    """Codes and decimated outputs of one runner log, numbered from 1 without a gap."""
    conversions, frames = [], []
    for line in text.splitlines():
        if not line.startswith(("conversion ", "frame ")):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"garbled runner line '{line}'")
        kind, number, value, over = match.groups()
        found = conversions if kind == "conversion" else frames
        if int(number) != len(found) + 1:
            raise BenchError(f"{kind} {number} out of sequence after {len(found)}")
        if kind == "conversion" and (over is not None or not 0 <= int(value) <= 15):
            raise BenchError(f"conversion line '{line}' is not a code of 0 to 15")
        if kind == "frame" and (over is None or not 0 <= int(value) <= 1023):
            raise BenchError(f"frame line '{line}' is incomplete or out of range")
        found.append(int(value))
    return conversions, frames


def sweep_errors(readings):
    """Largest and smallest reading error over {temperature: dout}, in K."""
    if not readings:
        raise BenchError("no readings")
    errors = [temperature_c(dout) - temp for temp, dout in readings.items()]
    return max(errors), min(errors)


def resolution_mk(douts):
    """rms deviation of decimated outputs from their mean, in mK."""
    if len(douts) < 2:
        raise BenchError(f"{len(douts)} decimated outputs, at least 2 are needed")
    return 1000.0 * statistics.pstdev(douts) * SPAN_K / FULL_SCALE


def kept_codes(codes, first, kept):
    """Codes of conversions first to first + kept - 1, numbered from reset."""
    if first < 1 or kept < 1:
        raise BenchError(f"first conversion {first} and count {kept} must be positive")
    if len(codes) < first + kept - 1:
        raise BenchError(f"{len(codes)} conversions, {first + kept - 1} are needed")
    return codes[first - 1:first - 1 + kept]


# MODEL
class Model:
    def __init__(self, folder, parameters, sample):
        self.folder = folder
        self.parameters = parameters
        self.sample = sample
        self.runs = 0
        self.binary = folder / "model.vvp"
        command = ["iverilog", "-g2012", "-o", str(self.binary), *(str(ROOT / path) for path in RTL + MODEL)]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise BenchError(f"iverilog failed: {done.stdout}{done.stderr}")

    def run(self, temp, word, offset, frames=0, conversions=0, noise=1.0, points=1, step=0.0):
        """Codes and decimated outputs of one run from reset; each run draws its own noise.
        A sweep of points temperatures, step apart, gives frames decimated outputs at each."""
        self.runs += 1
        seed = 1000 * self.sample + self.runs
        command = ["vvp", "-n", str(self.binary), f"+params={self.parameters}", f"+temp={temp}",
                   f"+trim={word}", f"+offset={offset}", f"+seed={seed}", f"+noise={noise}",
                   f"+frames={frames}", f"+conversions={conversions}", f"+points={points}", f"+step={step}"]
        done = subprocess.run(command, capture_output=True, text=True)
        log = self.folder / f"run{self.runs}.log"
        log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
        if done.returncode != 0 or "model:" in done.stdout:
            raise BenchError(f"the model failed at {temp} C, word {word}; see {log}")
        codes, douts = parse_run(done.stdout)
        if len(douts) < frames * points or len(codes) < conversions:
            raise BenchError(f"the model gave {len(douts)} frames and {len(codes)} conversions; see {log}")
        return codes, douts


class Converter:
    """The trim procedure's converter: readings at the reference temperature, offset 0."""

    def __init__(self, model, temp, readings):
        self.model = model
        self.temp = temp
        self.readings = readings
        self.waiting = {}
        self.stored = None

    def read(self, word):
        if not self.waiting.get(word):
            self.waiting[word] = self.model.run(self.temp, word, 0, frames=self.readings)[1]
        return self.waiting[word].pop(0)

    def store(self, word, offset):
        self.stored = (word, offset)


# The inaccuracy is the error of the reading without electronic noise, which row resolution
# judges on its own; with noise, the extremes of 30 single readings would add about 0.3 K.
def sweep(model, word, offset):
    step = SWEEP_C[1] - SWEEP_C[0]
    douts = model.run(SWEEP_C[0], word, offset, frames=1, points=len(SWEEP_C), step=step, noise=0.0)[1]
    return dict(zip(SWEEP_C, douts))


def write_sweep(path, trimmed, untrimmed):
    """Reading errors in K against temperature, trimmed and untrimmed, for the datasheet."""
    lines = ["temperature_c,trimmed_error_k,untrimmed_error_k"]
    for temp in SWEEP_C:
        lines.append(f"{temp:g},{temperature_c(trimmed[temp]) - temp:.5f},"
                     f"{temperature_c(untrimmed[temp]) - temp:.5f}")
    path.write_text("\n".join(lines) + "\n")


def environment():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; the bench runs under signoff")
    seed = os.environ.get("SIGNOFF_SEED") or "0"
    if not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED '{seed}' is not a sample number")
    return Path(os.environ["SIGNOFF_DIR"]), int(seed)


def characterise(parameters, temps, options=()):
    command = ["tclsh", str(ROOT / "model" / "characterise.tcl"), *options,
               str(parameters), *(f"{temp:g}" for temp in temps)]
    sys.stdout.flush()
    if subprocess.run(command).returncode != 0:
        raise BenchError("the characterisation failed")


# MODEL BENCH
def main():
    folder, sample = environment()
    parameters = folder / "model.params"
    characterise(parameters, CORE_C, options=["-noise", f"{REFERENCE_C:g}"])

    # TRIM AT THE REFERENCE TEMPERATURE
    model = Model(folder, parameters, sample)
    converter = Converter(model, REFERENCE_C, trim.READINGS)
    try:
        word, offset = trim.trim(converter, REFERENCE_C)
    except trim.TrimError as error:
        raise BenchError(f"the trim failed: {error}") from None
    print(f"model bench: trim word {word}, offset {offset} dout")

    # SWEEPS
    trimmed = sweep(model, word, offset)
    untrimmed = sweep(model, NOMINAL_WORD, 0)
    high, low = sweep_errors(trimmed)
    untrimmed_high, untrimmed_low = sweep_errors(untrimmed)
    write_sweep(folder / "sweep.csv", trimmed, untrimmed)

    # RESOLUTION
    resolution = resolution_mk(model.run(REFERENCE_C, word, offset, frames=RESOLUTION_FRAMES)[1])

    print(f"resolution_mk = {resolution:.2f}")
    print(f"err_high_c = {high:.4f}")
    print(f"err_low_c = {low:.4f}")
    print(f"untrimmed_high_c = {untrimmed_high:.4f}")
    print(f"untrimmed_low_c = {untrimmed_low:.4f}")


# TOP BENCH ENTRY
# The model at the transistors' temperature and trim word (16 unless given) with offset 0,
# without noise, since a transient has none. Conversions are numbered from reset as in
# the top deck, the two reset conversions included, so both start the kept ones from the
# same residue. The core is characterised at word 16 whatever the word.
def top(arguments):
    if len(arguments) not in (3, 4):
        raise BenchError("usage: python3 model/bench.py top TEMP FIRST KEPT [WORD]")
    try:
        temp = float(arguments[0])
        first, kept = int(arguments[1]), int(arguments[2])
        word = int(arguments[3]) if len(arguments) == 4 else NOMINAL_WORD
    except ValueError:
        raise BenchError(f"arguments {' '.join(arguments)} are not a temperature, two counts and a word") from None
    if not 0 <= word <= 31:
        raise BenchError(f"trim word {word} is not 0 to 31")
    folder, sample = environment()
    parameters = folder / "model_top.params"
    characterise(parameters, [temp], options=["-gain"])

    model = Model(folder, parameters, sample)
    codes, _ = model.run(temp, word, 0, conversions=first + kept - 1, noise=0.0)
    chosen = kept_codes(codes, first, kept)
    for number, code in enumerate(chosen, first):
        print(f"model conversion {number} {code}")
    print(f"model_mean_code = {sum(chosen) / kept:.4f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["top"]:
            top(sys.argv[2:])
        elif len(sys.argv) == 1:
            main()
        else:
            raise BenchError("usage: python3 model/bench.py [top TEMP FIRST KEPT [WORD]]")
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
