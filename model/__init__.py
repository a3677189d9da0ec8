# ---------------------------------------------------------------------------
# model -- charge and noise model of the stimulation macro
# ---------------------------------------------------------------------------

from model.charge import Blocks, Noise, Phase, merge, pair_charges, phase_charge

__all__ = ["Blocks", "Noise", "Phase", "merge", "pair_charges", "phase_charge"]
