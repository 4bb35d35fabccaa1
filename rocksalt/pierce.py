"""The Pierce oscillator's arrays and its block, with the wide-range amplifier as amplitude regulator."""

from .blocks import Block, Placement, ota
from .compiler.units import Unit
from .primitives import Primitive, load_caps

CORE_UNIT = ("10u", "2u")
BIAS_N_UNIT = ("4u", "10u")
BIAS_P_UNIT = ("5u", "10u")
CAP_UNIT = ("22.31u", "22.31u")


def pmos(w, l):
    return Unit("pmosHV", w, l)


def nmos(w, l):
    return Unit("nmosHV", w, l)


# CORE AND SINK

def pierce_core(pattern="DAAAAAD/DAAAAAD"):
    """Core, ten units from XO to VDD with the gate on XI."""
    return Primitive(name="pierce_core", pattern=pattern, ratio="1", unit=pmos(*CORE_UNIT),
                     devices={"A": {"d": "XO", "g": "XI", "s": "VDD"}}, ports=("XO", "XI", "VDD"))


def pierce_sink(pattern="BBBBBBBBBBB/BBBBBABBBBB/BBBBBBBBBBB"):
    """1:32 sink mirror, A the diode on NS and B the output on XO."""
    return Primitive(name="pierce_sink", pattern=pattern, ratio="1:32", unit=nmos(*BIAS_N_UNIT),
                     devices={"A": {"d": "NS", "g": "NS", "s": "VSS"}, "B": {"d": "XO", "g": "NS", "s": "VSS"}},
                     ports=("NS", "XO", "VSS"))


# AMPLITUDE DETECTOR

def pierce_rect(pattern="BBBBBBBBB/BBBBBBBBB/BBBBABBBB/BBBBBBBBB/BBBBBBBBB"):
    """Signal rectifier A on XI and reference rectifier B on XF, 1:44, sources on VSIG and VREF."""
    return Primitive(name="pierce_rect", pattern=pattern, ratio="1:44", unit=pmos(*CORE_UNIT),
                     devices={"A": {"d": "VSS", "g": "XI", "s": "VSIG"}, "B": {"d": "VSS", "g": "XF", "s": "VREF"}},
                     ports=("VSIG", "VREF", "XI", "XF", "VSS", "VDD"))


def pierce_caps(pattern="ABCCBA/BACCAB"):
    """Hold capacitors of the rectifiers (A on VSIG, B on VREF) and the filter capacitor C on XF."""
    return Primitive(name="pierce_caps", pattern=pattern, ratio="1:1:1", unit=Unit("cmim", *CAP_UNIT),
                     devices={"A": {"p": "VSIG", "m": "VSS"}, "B": {"p": "VREF", "m": "VSS"},
                              "C": {"p": "XF", "m": "VSS"}},
                     ports=("VSIG", "VREF", "XF", "VSS"))


# BIAS

def pierce_nbias(pattern="AAAAABAAAAA"):
    """IBIAS diode A (ten units) and a one-unit output B that draws a tenth from PB."""
    return Primitive(name="pierce_nbias", pattern=pattern, ratio="10:1", unit=nmos(*BIAS_N_UNIT),
                     devices={"A": {"d": "IBIAS", "g": "IBIAS", "s": "VSS"}, "B": {"d": "PB", "g": "IBIAS", "s": "VSS"}},
                     ports=("IBIAS", "PB", "VSS"))


def pierce_pbias(pattern="ACBCABBACBCA/DCABECCFBACD/ACBCABBACBCA"):
    """PMOS bias mirror: diode A on PB, the regulator's 10 units B, the filter's 12 units C, the floor E
    into NS and the replica's feed F into NR."""
    return Primitive(name="pierce_pbias", pattern=pattern, ratio="10:10:12:1:1", unit=pmos(*BIAS_P_UNIT),
                     devices={"A": {"d": "PB", "g": "PB", "s": "VDD"}, "B": {"d": "IBREG", "g": "PB", "s": "VDD"},
                              "C": {"d": "IBFILT", "g": "PB", "s": "VDD"}, "E": {"d": "NS", "g": "PB", "s": "VDD"},
                              "F": {"d": "NR", "g": "PB", "s": "VDD"}},
                     ports=("PB", "IBREG", "IBFILT", "NS", "NR", "VDD"))


def pierce_pfeed(pattern="DABD"):
    """The rectifiers' feeds from VDD, half a bias unit each as two units in series."""
    return Primitive(name="pierce_pfeed", pattern=pattern, ratio="1:1", unit=pmos(*BIAS_P_UNIT), series=2,
                     devices={"A": {"d": "VSIG", "g": "PB", "s": "VDD"}, "B": {"d": "VREF", "g": "PB", "s": "VDD"}},
                     ports=("VSIG", "VREF", "PB", "VDD"))


# XI BIAS

def pierce_nrep(pattern="DAAAAAAAAAAD"):
    """Replica diode on NR, ten units."""
    return Primitive(name="pierce_nrep", pattern=pattern, ratio="1", unit=nmos(*BIAS_N_UNIT),
                     devices={"A": {"d": "NR", "g": "NR", "s": "VSS"}}, ports=("NR", "VSS"))


def pierce_nrep_out(pattern="DAAAAAAAAAAD"):
    """The replica's sink from GB, ten units, all of NR's current."""
    return Primitive(name="pierce_nrep_out", pattern=pattern, ratio="1", unit=nmos(*BIAS_N_UNIT),
                     devices={"A": {"d": "GB", "g": "NR", "s": "VSS"}}, ports=("GB", "NR", "VSS"))


def pierce_pseudo(pattern="DABD"):
    """Pseudo-resistor B from XO to XI, its gate on the replica diode A, whose source is XO as well."""
    return Primitive(name="pierce_pseudo", pattern=pattern, ratio="1:1", unit=pmos(*BIAS_P_UNIT),
                     devices={"A": {"d": "GB", "g": "GB", "s": "XO"}, "B": {"d": "XI", "g": "GB", "s": "XO"}},
                     ports=("GB", "XI", "XO", "VDD"))


ARRAYS = {make.__name__: make for make in (pierce_core, pierce_sink, pierce_rect, pierce_caps, pierce_nbias,
                                            pierce_pbias, pierce_pfeed, pierce_nrep, pierce_nrep_out, pierce_pseudo)}


# BLOCK

def pierce():
    """The oscillator on the schematic: XI and XO to the crystal, 100 nA sunk into IBIAS."""
    amplifier = ota()
    return Block(
        name="pierce", ports=("XI", "XO", "IBIAS", "VDD", "VSS"), supplies=("VDD", "VSS"), drawn=False,
        placements=(
            Placement("xcore", pierce_core(), {"XO": "XO", "XI": "XI", "VDD": "VDD"}),
            Placement("xsink", pierce_sink(), {"NS": "NS", "XO": "XO", "VSS": "VSS"}),
            Placement("xload", load_caps(), {"C1": "XI", "C2": "XO", "VSS": "VSS"}),
            Placement("xrect", pierce_rect(), {"VSIG": "VSIG", "VREF": "VREF", "XI": "XI", "XF": "XF",
                                               "VSS": "VSS", "VDD": "VDD"}),
            Placement("xcaps", pierce_caps(), {"VSIG": "VSIG", "VREF": "VREF", "XF": "XF", "VSS": "VSS"}),
            Placement("xnbias", pierce_nbias(), {"IBIAS": "IBIAS", "PB": "PB", "VSS": "VSS"}),
            Placement("xpbias", pierce_pbias(), {"PB": "PB", "IBREG": "IBREG", "IBFILT": "IBFILT", "NS": "NS",
                                                 "NR": "NR", "VDD": "VDD"}),
            Placement("xpfeed", pierce_pfeed(), {"VSIG": "VSIG", "VREF": "VREF", "PB": "PB", "VDD": "VDD"}),
            Placement("xnrep", pierce_nrep(), {"NR": "NR", "VSS": "VSS"}),
            Placement("xnrep_out", pierce_nrep_out(), {"GB": "GB", "NR": "NR", "VSS": "VSS"}),
            Placement("xpseudo", pierce_pseudo(), {"GB": "GB", "XI": "XI", "XO": "XO", "VDD": "VDD"}),
            Placement("xreg", amplifier, {"INP": "VSIG", "INN": "VREF", "OUT": "NS", "IBIAS": "IBREG",
                                          "VDD": "VDD", "VSS": "VSS"}),
            Placement("xfilt", amplifier, {"INP": "XI", "INN": "XF", "OUT": "XF", "IBIAS": "IBFILT",
                                           "VDD": "VDD", "VSS": "VSS"}),
        ))
