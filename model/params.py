# ==============================================================================
# params.py   Timing constants and the parameter set of the model
# ==============================================================================

import dataclasses
import json
import pathlib

# ------------------------------------------------------------------------------
# Clock and phase table
# ------------------------------------------------------------------------------

CHOP_FREQUENCY = 50e3
CHOP_PERIOD = 1 / CHOP_FREQUENCY
HALF_CLOCK = CHOP_PERIOD / 16          # h0 to h3, 1.25 us each
QUARTER = CHOP_PERIOD / 4
PATHS = 4
DUTY = 3 / 16                           # h1 to h3 of one quarter

# Chain fixture: RSTN rises between CLK edges, GRSTN and quarter 1 follow on
# the fifth rising edge after it (include/chain_fixture.sp and meas/edges.py).
RESET_RELEASE = 5.6e-6
GRSTN_RISE = 17.5e-6

# ------------------------------------------------------------------------------
# Passband comparison
# ------------------------------------------------------------------------------

# The record of benches/chain.sp: a 200 Hz sine of 5 mV peak from t = 0,
# each path capacitor started at the settled lag (icd), fitted over the last
# 0.2 ms.
PASSBAND_FREQUENCY = 200.0
PASSBAND_AMPLITUDE = 5e-3
PASSBAND_START_LAG = -10e-3
PASSBAND_STOP = 0.4e-3
PASSBAND_WINDOW = (0.2e-3, 0.4e-3)
OUTPUT_LOAD = 1e-12


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Params:
    """Chain parameters at one corner, as the block benches read them."""

    corner: str = "tt"
    vdd: float = 1.2
    temp: float = 27.0

    # gain stage
    gain: float = 80.0                  # closed-loop Cin / Cfb less loop-gain loss
    settle_tau: float = 0.1e-6          # OTA settling after a chopper edge
    tail_tau: float = 1e-6              # slow settling tail
    tail: float = 0.0                   # its share of the step
    droop_tau: float = 0.4e-3           # high-pass of the DC feedback element
    zo: float = 170e3                   # closed-loop output resistance, each side

    # OTA offset and noise, input-referred
    offset: float = 0.0
    white_nv: float = 11.0
    flicker_corner_hz: float = 5e3

    # demodulator
    rhigh: float = 0.98e6               # line resistor, four segments
    ron: float = 10e3
    path_caps_p: tuple = (10e-12, 10e-12, 10e-12, 10e-12)
    path_caps_n: tuple = (10e-12, 10e-12, 10e-12, 10e-12)
    inject_fc: float = 0.5              # turn-off charge into the path capacitor
    boost_fc: float = 0.5               # charge drawn from the bus per firing
    inject_swing_fc: float = 0.0        # difference between the ends of the swing
    boost_swing_fc: float = 0.0

    # clock generator, edge delays after the CLK edge of the phase table
    gap: float = HALF_CLOCK             # h0, no path connected
    rise_lag: tuple = (0.0, 0.0, 0.0, 0.0)
    fall_lag: tuple = (0.0, 0.0, 0.0, 0.0)
    chop_delay: float = 0.0
    chopped: bool = True                # False holds the chopper in state A

    @property
    def r_line(self):
        return self.rhigh + self.ron + self.zo

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def save(self, path):
        pathlib.Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=2) + "\n")

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"parameter file {path} is missing (run the model bench first)")
        values = json.loads(path.read_text())
        unknown = set(values) - {field.name for field in dataclasses.fields(cls)}
        if unknown:
            raise ValueError(f"parameter file {path} has unknown keys {sorted(unknown)}")
        for name in ("path_caps_p", "path_caps_n", "rise_lag", "fall_lag"):
            if name in values:
                values[name] = tuple(values[name])
        return cls(**values)
