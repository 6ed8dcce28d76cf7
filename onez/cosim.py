"""The logic as ngspice co-simulates it: onez_seq in Icarus through d_cosim.

ngspice lowercases the path in d_cosim's sim_args, so an absolute path fails in any checkout whose
path holds a capital letter. The compiled logic is therefore copied into each run folder under a
lower-case name, and the deck names it relative to that folder, which is ngspice's working folder."""

import os

from onez import sim

VVP = os.path.join(sim.ROOT, "build", "onez_seq.vvp")
SUBCIRCUIT = os.path.join(sim.ROOT, "benches", "onez_seq_cosim.sp")
NAME = "onez_seq.vvp"


def subcircuit(path=SUBCIRCUIT):
    """The onez_seq subcircuit for a deck, naming the logic by its name in the run folder."""
    with open(path) as handle:
        text = handle.read()
    if "@VVP@" not in text:
        raise sim.SimulationError(f"{path} has no @VVP@ for the logic's file")
    return text.replace("@VVP@", NAME)


def files(vvp=VVP):
    """The (source, name) pair that sim.run copies into each run folder."""
    if not os.path.exists(vvp):
        raise sim.SimulationError(f"{vvp} is missing; run make first")
    return [(vvp, NAME)]
