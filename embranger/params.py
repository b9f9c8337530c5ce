# ============================================================================
# params.py  Model parameters from block testbenches at one corner
# ============================================================================

"""Parameters of the real-number model from block testbenches.

The decks of benches/model/ and the noise testbench are run with ngspice on
the corner's models and cells ($SIGNOFF_HEADER and $SIGNOFF_NETLIST), and
their results are turned into model.params, which holds every name of the
nominal set model/ideal.params in SI units.

ladder.sp gives the settled taps and the resistance seen from VB through
the mux. dac.sp gives the share of each plate in the TOP swing and the
total TOP and VB capacitance at 1 MHz. sample.sp runs the offset
testbench's auto-zero, track and trip search on the converter core at
VREF, after a full-scale code, and gives the plate settling during track,
the sampled state of TOP, TOPD and VB, and VB at the trip. sampling.sp
gives the sampled state at 32 mV. The noise testbench gives the
comparator's decision noise and the noise frozen on its storage
capacitors, an estimate as in that testbench.

The bottom-plate switch moves VB by about 20 mV as it opens, upward at
VREF and downward at 32 mV, and TOP follows with the attenuation of the
hold phase. That attenuation, taken from the two sampled states, gives
ctop in place of the 1 MHz small-signal value of dac.sp, which reads about
90 fF lower at tt.

The corner comes from SIGNOFF_VDD, SIGNOFF_TEMP and SIGNOFF_VREF, and the
clock from SIGNOFF_FCLK (16 MHz when no row sets it).
"""

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from embranger import noise

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "model" / "ideal.params"
DECKS = ROOT / "benches" / "model"
NOISE_DECK = ROOT / "benches" / "noise.sp"
TOP_LEVEL = ROOT / "spice" / "embranger.spice"

PARAMS_FILE = "model.params"
DEFAULT_FCLK = 16e6
PLATES = tuple(range(8, -1, -1))
UNITS = 256

NOISE_NAMES = ("vn", "ktc")
LADDER_NAMES = ("vref", "tap0", "tap1", "tap2", "tap3", "rtap0", "rtap1", "rtap2", "rtap3")
DAC_NAMES = tuple(f"share{plate}" for plate in PLATES) + ("ctotal", "cvb")
SAMPLE_NAMES = ("fclk", "vin", "t50", "t90", "top_diff", "vb_diff", "trip_diff")
SAMPLING_NAMES = ("vin", "top_diff", "vb_diff")


class ParamsError(ValueError):
    """A simulation result that can't give a model parameter."""


class UnsettledError(ParamsError):
    """A noise testbench whose gain at STROBE is not positive."""


@dataclasses.dataclass(frozen=True)
class Corner:
    vdd: float
    temp: float
    vref: float
    fclk: float
    header: Path
    netlist: Path


# ---------------------------------------------------------------- corner
def _finite(text, where):
    """A finite number, or an error that names where the text came from."""
    try:
        value = float(text)
    except ValueError:
        raise ParamsError(f"{where} is not a number") from None
    if not math.isfinite(value):
        raise ParamsError(f"{where} is not finite")
    return value


def _environment_number(environment, name, default=None):
    text = environment.get(name, "")
    if not text:
        if default is None:
            raise ParamsError(f"{name} is not set")
        return default
    return _finite(text, f"{name}={text!r}")


def corner_from_environment(environment=None):
    environment = os.environ if environment is None else environment
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = Path(environment.get(name, ""))
        if not environment.get(name) or not path.is_file():
            raise ParamsError(f"{name} does not name a file")
        paths.append(path.resolve())
    return Corner(
        vdd=_environment_number(environment, "SIGNOFF_VDD"),
        temp=_environment_number(environment, "SIGNOFF_TEMP"),
        vref=_environment_number(environment, "SIGNOFF_VREF"),
        fclk=_environment_number(environment, "SIGNOFF_FCLK", DEFAULT_FCLK),
        header=paths[0],
        netlist=paths[1],
    )


# ---------------------------------------------------------------- decks
# A deck reaches the project through a link in its own folder, so that
# neither an include nor a d_cosim image carries the project's path, which
# may hold spaces or commas. Files named in includes are quoted.
PROJECT_LINK = "project"
IMAGE = re.compile(r'sim_args\s*=\s*\[\s*"([^"]+)"')


def project_link(folder):
    """The folder's link to the project root, made anew."""
    link = Path(folder) / PROJECT_LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT, target_is_directory=True)
    return link


def top_level(folder):
    """The converter top level with the project root filled in for d_cosim."""
    project_link(folder)
    path = Path(folder) / "top.spice"
    path.write_text(TOP_LEVEL.read_text().replace("$ROOT", PROJECT_LINK))
    return path


def compose(template_text, corner, top):
    """A runnable deck: title, corner, cells, top level, clock, then the body.

    The project root is filled in for the body's own includes and d_cosim
    modules, through the folder's link.
    """
    title, _, body = template_text.replace("$ROOT", PROJECT_LINK).partition("\n")
    head = [
        title,
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{top}"',
        f".param fclk={corner.fclk:.9g}",
    ]
    return "\n".join(head) + "\n" + body


def check_images(folder, texts):
    """Every d_cosim image that the texts name exists in the folder's view.

    A missing image would leave ngspice waiting for its co-simulator until
    the run's time-out, so the run stops here at once.
    """
    for text in texts:
        for name in IMAGE.findall(text):
            path = Path(folder) / name
            if not path.is_file():
                raise ParamsError(f"sim_args: there is no file {path.resolve()}; the build compiles it (make rtl)")


OWN_CARD = re.compile(r"^\s*(\.lib\s|\.include\s|\.param\s+(vdd|vref|fclk)\s*=)", re.IGNORECASE)


def noise_body(text):
    """The noise testbench without its own models, cells and corner values."""
    return "\n".join(line for line in text.splitlines() if not OWN_CARD.match(line)) + "\n"


def startup_folder(environment=None):
    """The sign-off's start-up folder, whose .spiceinit every deck takes."""
    environment = os.environ if environment is None else environment
    text = environment.get("SPICE_USERINIT_DIR", "")
    if not text or not (Path(text) / ".spiceinit").is_file():
        raise ParamsError("SPICE_USERINIT_DIR holds no .spiceinit, so the decks would miss "
                          "the simulator settings of the configuration")
    return Path(text)


def run_deck(folder, name, text):
    """Runs one deck in the folder with the sign-off's start-up settings."""
    startup_folder()
    folder = Path(folder)
    top = folder / "top.spice"
    check_images(folder, [text] + ([top.read_text()] if top.is_file() else []))
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder,
                                stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise ParamsError("ngspice is not on the PATH") from None
    if result.returncode != 0:
        raise ParamsError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    if log.is_file() and re.search(r"^\s*Error", log.read_text(errors="replace"), re.MULTILINE):
        raise ParamsError(f"{deck}: ngspice reported an error, see {log}")


# ---------------------------------------------------------------- reading
def read_values(path, names):
    """'name = value' lines that ngspice printed; every one of names required."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        name, equals, text = line.partition("=")
        if not equals or not name.strip():
            raise ParamsError(f"{path}:{number}: not 'name = value'")
        values[name.strip().lower()] = _finite(text, f"{path}:{number}: {text.strip()!r}")
    if missing := [name for name in names if name not in values]:
        raise ParamsError(f"{path}: no value for {', '.join(missing)}")
    return values


def ideal_names(path=IDEAL):
    """Parameter names of the nominal set, in its order."""
    names = []
    for line in Path(path).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields:
            names.append(fields[0])
    return names


# ---------------------------------------------------------------- formulas
def ladder_params(values):
    """Taps in V and tap resistances in ohm, each checked for sense."""
    taps = [values[f"tap{index}"] for index in range(4)]
    if not 0 < taps[0] < taps[1] < taps[2] < taps[3]:
        raise ParamsError(f"taps {taps} do not rise from ground to VREF")
    resistances = [values[f"rtap{index}"] for index in range(4)]
    if min(resistances) <= 0:
        raise ParamsError(f"tap resistances {resistances} are not all positive")
    result = {f"tap{index}": tap for index, tap in enumerate(taps)}
    result.update({f"rtap{index}": resistance for index, resistance in enumerate(resistances)})
    return result


def dac_params(shares, ctotal, cvb, share):
    """Plate weights in units of the mean unit, the unit, and the parasitics.

    shares maps a plate to C(plate) / C(TOP), the TOP swing for a unit swing
    of that plate alone, and ctotal is all capacitance on TOP, both small
    signal. share is the attenuation of the hold phase, which sets ctop.
    """
    if ctotal <= 0 or cvb <= 0:
        raise ParamsError(f"TOP {ctotal:g} F and VB {cvb:g} F must be positive")
    if not 0 < share < 1:
        raise ParamsError(f"attenuation {share:g} is outside 0 to 1")
    if sorted(shares) != sorted(PLATES):
        raise ParamsError(f"plates {sorted(shares)} are not BP0 to BP8")
    plates = {plate: fraction * ctotal for plate, fraction in shares.items()}
    if min(plates.values()) <= 0:
        raise ParamsError("a plate share is not positive")
    array = sum(plates.values())
    if array >= ctotal:
        raise ParamsError(f"the plates hold {array:g} F of {ctotal:g} F on TOP")
    unit = array / UNITS
    result = {f"weight{plate}": plates[plate] / unit for plate in PLATES}
    result.update(cunit=unit, ctop=array * (1 / share - 1), cvb=cvb)
    return result


def hold_attenuation(high, low):
    """TOP's share of a VB move once held, from two sampled states.

    Each state is (VB - VIN, TOP - TOPD) after the sampling instant. The
    top-plate reset leaves the same charge in both, so the difference of
    the two is the attenuation alone.
    """
    (vb_high, top_high), (vb_low, top_low) = high, low
    if abs(vb_high - vb_low) < 1e-3:
        raise ParamsError(f"VB moved {vb_high:g} V and {vb_low:g} V, too alike to give the attenuation")
    share = (top_high - top_low) / (vb_high - vb_low)
    if not 0 < share < 1:
        raise ParamsError(f"hold attenuation {share:g} is outside 0 to 1")
    return share


def attenuation(dac):
    """Ctot / (Ctot + ctop), the share of a plate swing that reaches TOP."""
    array = dac["cunit"] * sum(dac[f"weight{plate}"] for plate in PLATES)
    return array / (array + dac["ctop"])


def track_tau(t50, t90):
    """Single-pole time constant from the 50 % and 90 % crossings of a step."""
    if not t90 > t50:
        raise ParamsError(f"the 90 % crossing {t90:g} s is not after the 50 % one {t50:g} s")
    return (t90 - t50) / math.log(5)


def sample_offset(vb_diff, top_diff, share):
    """Input-referred offset of the sampled state.

    vb_diff is VB - VIN and top_diff is TOP - TOPD after the sampling
    instant, before any plate moves. The top plate froze its charge when its
    reset opened, so a later trip on the plates lies at VB - top_diff / share.
    """
    if not 0 < share <= 1:
        raise ParamsError(f"attenuation {share:g} is outside 0 to 1")
    return vb_diff - top_diff / share


def residual_offset(trip, offset, share):
    """Comparator offset at its inputs.

    INP is TOPD and INN is TOP, and DOUT falls once the plates rise past the
    sampled input. The offset is the INP - INN at which it flips, so a trip
    above the sampled input gives a negative offset.
    """
    return share * (offset - trip)


def noise_params(folder, temperature_c, capacitance):
    """Decision noise and the noise fixed at sampling, both at the inputs.

    The fixed part adds in power the kT/C of TOP and TOPD, each sampled on
    the given capacitance, and the noise frozen on the comparator's storage
    capacitors.
    """
    temperature_k = temperature_c + noise.ZERO_CELSIUS
    try:
        frequency, density = noise.read_density(Path(folder) / noise.DENSITY_FILE)
        values = noise.read_values(Path(folder) / noise.VALUES_FILE)
        gain = noise.worst_gain(values["gain_plus"], values["gain_minus"])
        decision = noise.integrated_rms(frequency, density) / gain
        stored = noise.stored_rms(temperature_k, values["a1"], values["a2"], values["c1"], values["c2"],
                                  values["gamma"])
        sampled = noise.ktc_rms(temperature_k, capacitance)
    except noise.UnsettledError as error:
        raise UnsettledError(str(error)) from None
    except noise.NoiseError as error:
        raise ParamsError(str(error)) from None
    return {"vn": decision, "ktc": noise.total_rms(sampled, stored)}


# ---------------------------------------------------------------- extraction
def extract(folder, corner):
    """Runs every deck in folder and returns the parameters by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    top = top_level(folder)
    for name in ("ladder", "dac", "sample", "sampling"):
        run_deck(folder, name, compose((DECKS / f"{name}.sp").read_text(), corner, top))
    run_deck(folder, "noise", compose(noise_body(NOISE_DECK.read_text()), corner, top))

    params = ladder_params(read_values(folder / "ladder.values", LADDER_NAMES))
    sample = read_values(folder / "sample.values", SAMPLE_NAMES)
    sampling = read_values(folder / "sampling.values", SAMPLING_NAMES)
    share = hold_attenuation((sample["vb_diff"], sample["top_diff"]), (sampling["vb_diff"], sampling["top_diff"]))
    dac = read_values(folder / "dac.values", DAC_NAMES)
    params.update(dac_params({plate: dac[f"share{plate}"] for plate in PLATES}, dac["ctotal"], dac["cvb"], share))

    params["track_tau"] = track_tau(sample["t50"], sample["t90"])
    params["sample_offset"] = sample_offset(sample["vb_diff"], sample["top_diff"], share)
    params["vos"] = residual_offset(sample["trip_diff"], params["sample_offset"], share)
    sampled = params["cunit"] * UNITS + params["ctop"]
    try:
        params.update(noise_params(folder, corner.temp, sampled))
    except UnsettledError as error:
        print(f"note: no vn or ktc, because {error}; the model can run with its noise off only")
    return params


def write_params(path, params, names):
    """model.params in the layout of the nominal set.

    vn and ktc may be left out together, where the noise has no estimate,
    and the model then refuses to run with its noise on.
    """
    missing = [name for name in names if name not in params]
    if missing and sorted(missing) != sorted(NOISE_NAMES):
        raise ParamsError(f"no value for {', '.join(missing)}")
    if extra := [name for name in params if name not in names]:
        raise ParamsError(f"{', '.join(extra)} not in the nominal set")
    lines = ["# " + "=" * 76, "# model.params  Model parameters from the block testbenches", "# " + "=" * 76, ""]
    lines += [f"{name:<15} {params[name]:.9g}" for name in names if name in params]
    if missing:
        lines += ["", "# vn and ktc have no estimate at this corner"]
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- command
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m embranger.params", description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="folder for the decks, their results and model.params")
    args = parser.parse_args(argv)
    try:
        corner = corner_from_environment()
        params = extract(args.folder, corner)
        write_params(Path(args.folder) / PARAMS_FILE, params, ideal_names())
    except (ParamsError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ideal_names():
        if name in params:
            print(f"model parameter {name:<15} {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
