"""Unit devices: IHP SG13_dev PCells made once per parameter set and kept in build/units/."""

import json
import os
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"
GRID_UM = 0.01

# PCell, kit subcircuit, rail, least L (um)
DEVICES = {
    "nmosHV": ("sg13_hv_nmos", "VSS", 0.45),
    "pmosHV": ("sg13_hv_pmos", "VDD", 0.40),
}
MAX_L_UM = 10.0  # HV models stop here
MIN_W_UM = 0.3
MAX_W_UM = 10.0

# CAPACITOR UNITS
CAPACITORS = {"cmim": ("cap_cmim", "VSS")}
CMIM_MIN_UM = 1.14  # cmim_minLW of the PCell, MIM.a
CMIM_MAX_UM2 = 5625.0  # MIM.g, largest MIM of one device
CMIM_MAX_PF = 8.0  # cmim_maxC of the PCell
CMIM_AREA_FF = 1.5  # per um2, cap_carea of cornerCAP.lib, typical section
CMIM_EDGE_FF = 0.04  # per um of perimeter, CJSW of cmim_core in capacitors_mod.lib

# RESISTOR UNITS
RESISTORS = {"rppd": ("rppd", "VSS")}
RPPD_MIN_UM = 0.5  # rppd_minW and rppd_minL of the PCell
RPPD_MAX_UM = 1000.0  # rppd_maxW and rppd_maxL
RPPD_MAX_BENDS = 100  # rppd_maxB
RPPD_SHEET_OHM = 260.0  # rsh_rppd of cornerRES.lib, typical section
RPPD_HEAD_OHM_UM = 35.0  # rzspec of the rppd subcircuit in resistors_mod.lib, 35e-6 Ohm m, at each head
RPPD_WIDTH_OFFSET_UM = 0.006  # weff = w + 0.006 um in the rppd subcircuit

SCRIPT = Path(__file__).with_name("pcells.py")


class UnitError(ValueError):
    pass


def microns(text, name):
    """'2u' or '450n' as a float in um."""
    scale = {"u": 1.0, "n": 1e-3}
    value = str(text).strip()
    if not value or value[-1] not in scale:
        raise UnitError(f"unit parameter {name}={text!r} must be a string in u or n, such as '2u'")
    try:
        return float(value[:-1]) * scale[value[-1]]
    except ValueError:
        raise UnitError(f"unit parameter {name}={text!r} is not a number") from None


def on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


@dataclass(frozen=True)
class Unit:
    device: str
    w: str
    l: str
    ng: str = "1"
    kit: str = KIT
    b: str = "0"  # bends of an rppd unit

    def __post_init__(self):
        if self.kit != KIT:
            raise UnitError(f"unit kit {self.kit!r} is not available; units are drawn on {KIT} only")
        if self.device in CAPACITORS:
            self._check_capacitor()
            return
        if self.device in RESISTORS:
            self._check_resistor()
            return
        if self.device not in DEVICES:
            raise UnitError(f"unit device {self.device!r} is not one of "
                            f"{', '.join([*DEVICES, *CAPACITORS, *RESISTORS])}")
        if str(self.ng) != "1":
            raise UnitError(f"unit ng={self.ng!r}: units are single-finger, so ng must be '1'")
        width, length = microns(self.w, "w"), microns(self.l, "l")
        least = DEVICES[self.device][2]
        if not (MIN_W_UM <= width <= MAX_W_UM) or not on_grid(width):
            raise UnitError(f"unit w={self.w!r}: a finger must be {MIN_W_UM} um to {MAX_W_UM} um on the 10 nm grid")
        if not (least <= length <= MAX_L_UM) or not on_grid(length):
            raise UnitError(f"unit l={self.l!r}: {self.device} takes {least} um to {MAX_L_UM} um on the 10 nm grid; "
                            "draw a longer device as units in series")

    def _check_capacitor(self):
        if str(self.ng) != "1":
            raise UnitError(f"unit ng={self.ng!r}: a {self.device} unit has no fingers, so ng must be '1'")
        width, length = microns(self.w, "w"), microns(self.l, "l")
        for name, text, value in (("w", self.w, width), ("l", self.l, length)):
            if value < CMIM_MIN_UM or not on_grid(value):
                raise UnitError(f"unit {name}={text!r}: a {self.device} side must be at least {CMIM_MIN_UM} um "
                                "and on the 10 nm grid")
        if width * length > CMIM_MAX_UM2:
            raise UnitError(f"unit w={self.w!r} l={self.l!r}: {width * length:g} um2 of MIM is over the "
                            f"{CMIM_MAX_UM2:g} um2 of one {self.device} device")
        if self.capacitance_ff > CMIM_MAX_PF * 1000:
            raise UnitError(f"unit w={self.w!r} l={self.l!r}: {self.capacitance_ff / 1000:.3f} pF is over the "
                            f"{CMIM_MAX_PF:g} pF of one {self.device} device")

    def _check_resistor(self):
        if str(self.ng) != "1":
            raise UnitError(f"unit ng={self.ng!r}: a {self.device} unit has no fingers, so ng must be '1'")
        for name, text in (("w", self.w), ("l", self.l)):
            value = microns(text, name)
            if not (RPPD_MIN_UM <= value <= RPPD_MAX_UM) or not on_grid(value):
                raise UnitError(f"unit {name}={text!r}: a {self.device} unit takes {RPPD_MIN_UM} um to "
                                f"{RPPD_MAX_UM:g} um on the 10 nm grid")
        if not str(self.b).isdigit() or int(self.b) > RPPD_MAX_BENDS:
            raise UnitError(f"unit b={self.b!r}: bends must be a whole number from 0 to {RPPD_MAX_BENDS}")

    @property
    def is_resistor(self):
        return self.device in RESISTORS

    @property
    def resistance_ohm(self):
        """Typical resistance of a straight unit from the kit's sheet and head figures."""
        width, length = microns(self.w, "w"), microns(self.l, "l")
        return RPPD_SHEET_OHM * length / (width + RPPD_WIDTH_OFFSET_UM) + 2 * RPPD_HEAD_OHM_UM / width

    @property
    def is_capacitor(self):
        return self.device in CAPACITORS

    @property
    def capacitance_ff(self):
        """Typical capacitance from the kit's area and perimeter figures."""
        width, length = microns(self.w, "w"), microns(self.l, "l")
        return CMIM_AREA_FF * width * length + CMIM_EDGE_FF * 2 * (width + length)

    @property
    def w_um(self):
        return microns(self.w, "w")

    @property
    def l_um(self):
        return microns(self.l, "l")

    @property
    def model(self):
        return {**DEVICES, **CAPACITORS, **RESISTORS}[self.device][0]

    @property
    def rail(self):
        return {**DEVICES, **CAPACITORS, **RESISTORS}[self.device][1]

    @property
    def key(self):
        if self.is_resistor:
            return f"{self.device}_w{self.w}_l{self.l}_b{self.b}".replace(".", "p")
        if self.is_capacitor:
            return f"{self.device}_w{self.w}_l{self.l}".replace(".", "p")
        return f"{self.device}_w{self.w}_l{self.l}_ng{self.ng}".replace(".", "p")

    def params(self):
        if self.is_resistor:
            return {"w": self.w, "l": self.l, "b": str(self.b)}
        if self.is_capacitor:
            return {"w": self.w, "l": self.l}
        return {"w": self.w, "l": self.l, "ng": self.ng}


def klayout_command():
    found = shutil.which("klayout")
    if not found:
        raise UnitError("klayout is not on PATH; units are made by its PCell library")
    return found


def make_units(units, folder):
    """Make every missing unit GDS in one klayout process; return {key: path}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {unit.key: folder / f"{unit.key}.gds" for unit in units}
    missing = {unit.key: unit for unit in units if not paths[unit.key].exists()}
    if missing:
        request = folder / "request.json"
        request.write_text(json.dumps([
            {"key": key, "device": unit.device, "params": unit.params(), "path": str(paths[key])}
            for key, unit in sorted(missing.items())], indent=1))
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise UnitError("PDK_ROOT is not set; the SG13_dev PCells live under $PDK_ROOT/ihp-sg13g2")
        # The kit's PCell library writes its preprocessed modules into the temporary folder under fixed
        # names and removes them again, so two builds at once break each other. Each run gets its own.
        with tempfile.TemporaryDirectory(prefix="units_") as scratch:
            env = dict(os.environ, KLAYOUT_PATH=f"{pdk}/ihp-sg13g2/libs.tech/klayout", TMPDIR=scratch)
            done = subprocess.run([klayout_command(), "-zz", "-rd", f"request={request}", "-r", str(SCRIPT)],
                                  env=env, capture_output=True, text=True)
        lost = [key for key in missing if not paths[key].exists()]
        if done.returncode or lost:
            raise UnitError(f"klayout did not make the units {', '.join(lost) or '(all made)'} "
                            f"(exit {done.returncode}): {done.stdout[-800:]} {done.stderr[-800:]}")
    return paths
