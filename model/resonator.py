import math
import re
from dataclasses import dataclass
from pathlib import Path

DECK = Path(__file__).resolve().parent.parent / "benches" / "resonator.spice"


@dataclass(frozen=True)
class Resonator:
    f_p_hz: float      # parallel resonance
    c_0_f: float       # static capacitance
    kc: float          # C_m / C_0
    q: float           # quality factor at f_p

    @property
    def c_m_f(self) -> float:
        return self.kc * self.c_0_f

    @property
    def f_s_hz(self) -> float:
        return self.f_p_hz / math.sqrt(1 + self.kc)

    @property
    def l_m_h(self) -> float:
        return 1 / ((2 * math.pi * self.f_s_hz) ** 2 * self.c_m_f)

    @property
    def r_m_ohm(self) -> float:
        return 2 * math.pi * self.f_p_hz * self.l_m_h / self.q

    def admittance(self, f_hz: float) -> complex:
        """Admittance between the pads: C_0 beside the motional R_m, L_m, C_m."""
        w = 2 * math.pi * f_hz
        z_motional = self.r_m_ohm + 1j * w * self.l_m_h + 1 / (1j * w * self.c_m_f)
        return 1j * w * self.c_0_f + 1 / z_motional

    def pump_capacitance(self, f_hz: float, c_core_f: float) -> float:
        """Half the susceptance's slope dB/dw at f_hz, the core's c_core_f beside C_0: the C of
        the parallel tank that a sine current at its resonance charges, V = I t / (2 C); the
        motional branch's stored energy makes it far larger than C_0."""
        dw = 2 * math.pi * f_hz * 1e-6
        db = (self.admittance(f_hz + dw / (2 * math.pi)) - self.admittance(f_hz - dw / (2 * math.pi))).imag
        return 0.5 * (db / (2 * dw) + c_core_f)


def spice_number(text: str) -> float:
    m = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(m.group(1)) * scale[m.group(2)]


def read_resonators(deck: Path = DECK) -> dict[str, Resonator]:
    """Resonators A and B as the deck defines them: the subcircuit's defaults and each tone's fp."""
    text = deck.read_text()
    head = re.search(r"^\.subckt\s+bvd_resonator\s+\S+\s+\S+\s+(.*)$", text, re.M | re.I)
    if not head:
        raise ValueError(f"{deck}: no bvd_resonator subcircuit")
    defaults = dict(re.findall(r"(\w+)=(\S+)", head.group(1)))
    if not {"c0", "kc", "q"} <= defaults.keys():
        raise ValueError(f"{deck}: bvd_resonator lacks c0, kc or q ({defaults})")
    tones = {}
    for name in ("a", "b"):
        m = re.search(rf"^\.subckt\s+resonator_{name}\b.*?^xbvd\s.*?\bfp=(\S+)", text, re.M | re.I | re.S)
        if not m:
            raise ValueError(f"{deck}: no fp for resonator_{name}")
        tones[name] = Resonator(f_p_hz=spice_number(m.group(1)), c_0_f=spice_number(defaults["c0"]),
                                kc=spice_number(defaults["kc"]), q=spice_number(defaults["q"]))
    return tones
