# ---------------------------------------------------------------------------
# trim.py -- production trim search and the held-trim check
# ---------------------------------------------------------------------------

import argparse
import os
import sys

from benches import measure, sim

TARGET_NC = 16.0
TRIM_BITS = 5
TRIM_CODE = 7
PRODUCTION = sim.Conditions(vdd=1.55, vstore=4.3, temp=27.0)


def search_trim(charge_at, target=TARGET_NC, bits=TRIM_BITS):
    """Binary search on the trim code, then the nearer of the two brackets.

    charge_at(code) gives the code-7 charge in nC and must rise with the
    code. Returns the chosen code and {code: charge} of every measurement.
    """
    measured = {}

    def charge(code):
        if code not in measured:
            measured[code] = float(charge_at(code))
        return measured[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if charge(trial) <= target:
            code = trial

    brackets = [code] + ([code + 1] if code + 1 < (1 << bits) else [])
    best = min(brackets, key=lambda candidate: (abs(charge(candidate) - target), candidate))
    return best, measured


MID_CODE = 1 << (TRIM_BITS - 1)

# Codes that the search finds on each process with nominal devices. Benches
# that hold the trim as the accuracy row does, without a search of their
# own, take them from here, and the trim bench prints its code against them.
LISTED_TRIM = {"tt": 15, "ss": 11, "ff": 20}


def listed_trim(process=None):
    """The listed code for the corner's process."""
    process = process or os.environ.get("SIGNOFF_PROCESS")
    if process not in LISTED_TRIM:
        raise sim.SimulationError(f"no trim code is listed for process {process}")
    return LISTED_TRIM[process]

# Node capacitance at mid-code over one array unit on the extracted core,
# from the charge slopes of the searches at the three corners (30 to 33).
# It only places the first bracket and the held pair; a wrong guess costs
# one more stage.
UNITS_AT_MID = 33.0


def predicted_position(charge_at_mid, target=TARGET_NC):
    """Fractional code of the target, with charge proportional to node capacitance."""
    return MID_CODE + (target / charge_at_mid - 1) * UNITS_AT_MID


def predicted_code(charge_at_mid, target=TARGET_NC, bits=TRIM_BITS):
    """Lower bracket from the mid-code charge."""
    guess = predicted_position(charge_at_mid, target)
    return int(min(max(guess // 1, 0), (1 << bits) - 2))


def predicted_nearest(charge_at_mid, target=TARGET_NC, bits=TRIM_BITS):
    """Code the search is expected to choose, for the held pair run beside it."""
    guess = predicted_position(charge_at_mid, target)
    return int(min(max(round(guess), 0), (1 << bits) - 1))


def bracket_search(charges_at, target=TARGET_NC, bits=TRIM_BITS):
    """The code that search_trim chooses, found in few stages of side-by-side runs.

    charges_at(codes) gives {code: nC} for a list of codes, run together. The
    first stage measures mid-code, the second the two codes around the
    prediction. Further stages move the bracket by one code until it holds.
    For a charge that rises with the code, the lowest code is chosen below
    the whole range, the highest above it, and otherwise the nearer of the
    two codes around the target, exactly as the binary search does.
    """
    top = (1 << bits) - 1
    measured = dict(charges_at([MID_CODE]))
    stages = 1
    low = predicted_code(measured[MID_CODE], target, bits)
    for _ in range(1 << bits):
        wanted = [code for code in (low, low + 1) if code not in measured]
        if wanted:
            measured.update(charges_at(wanted))
            stages += 1
        if measured[low] > target and low > 0:
            low -= 1
        elif measured[low + 1] <= target and low + 1 < top:
            low += 1
        else:
            break
    else:
        raise measure.MeasureError("trim bracket did not settle")

    if measured[low] > target:
        brackets = [low, low + 1]
    elif measured[low + 1] <= target:
        brackets = [low + 1]
    else:
        brackets = [low, low + 1]
    best = min(brackets, key=lambda candidate: (abs(measured[candidate] - target), candidate))
    return best, measured, stages


def cathodic_nc(pair):
    """Charge of the first phase, which must be cathodic with 7 steps."""
    if not pair.phases:
        raise measure.MeasureError("code-7 run gave no phase")
    phase = pair.phases[0]
    if not phase.cathodic or phase.steps != TRIM_CODE:
        raise measure.MeasureError(f"first phase gave {phase.steps} steps, "
                                   f"{'cathodic' if phase.cathodic else 'anodic'}")
    return phase.charge_nc


def worst_error_pct(pair, target=TARGET_NC):
    if len(pair.phases) != 2:
        raise measure.MeasureError(f"code-7 pair gave {len(pair.phases)} phases")
    errors = [100 * (phase.charge_nc - target) / target for phase in pair.phases]
    return max(errors, key=abs)


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        corner = sim.corner_conditions()

        # A mismatch sample prints the in-situ ratio and offset that model_mc
        # prints for its seed, so a rerun shows whether it is the same chip.
        if sim.mismatch_drawn():
            from benches.model_mc import sample_identity    # model_mc imports this module
            sample_identity()

        held = {}
        likely = {}

        # Each stage runs the search pairs, which stop once the cathodic
        # phase has ended, beside the held pair at the corner for the code
        # that the mid-code charge predicts; a wrong prediction costs one
        # more stage. Where the corner's conditions are the production ones
        # (tt), the held pair's cathodic phase is the search run of its code,
        # and the mid-code run is a whole pair too, because the search at tt
        # often ends there and would otherwise need a third stage.
        search_is_held = corner == PRODUCTION

        def charges_at(codes):
            jobs = {}
            for code in codes:
                held_here = likely.get("code") == code or (search_is_held and code == MID_CODE)
                if held_here:
                    jobs["held", code] = dict(code=TRIM_CODE, trim=code, conditions=corner,
                                              name=f"held_t{code}")
                if not (held_here and search_is_held):
                    jobs["search", code] = dict(code=TRIM_CODE, trim=code,
                                                conditions=PRODUCTION,
                                                name=f"search_t{code}", until="cathodic")
            results = sim.run_pairs(jobs)
            charges = {}
            for (kind, code), (pair, _) in results.items():
                if kind == "held":
                    held[code] = pair
                    if not search_is_held:
                        continue
                charges[code] = cathodic_nc(pair)
                print(f"search: trim {code:2d} gives {charges[code]:.4f} nC "
                      f"at 27 C, 4.3 V, 1.55 V")
            if MID_CODE in charges and "code" not in likely:
                likely["code"] = predicted_nearest(charges[MID_CODE])
            return charges

        code, measured, stages = bracket_search(charges_at)
        if code not in held:
            held[code] = sim.run_pair(TRIM_CODE, code, corner, name=f"held_t{code}")[0]
            stages += 1
        pair = held[code]
        error = worst_error_pct(pair)
        for name, phase in zip(("cathodic", "anodic"), pair.phases):
            print(f"held trim {code}: {name} {phase.steps} steps, {phase.charge_nc:.4f} nC, "
                  f"{100 * (phase.charge_nc - TARGET_NC) / TARGET_NC:+.3f}% against "
                  f"{TARGET_NC:g} nC, at {corner.temp:g} C, {corner.vstore:g} V, {corner.vdd:g} V")
        margin = min(code, (1 << TRIM_BITS) - 1 - code)

        print(f"serial stages {stages}, codes searched {sorted(measured)}")
        print(f"trim_code = {code}")
        if os.environ.get("SIGNOFF_PROCESS") in LISTED_TRIM:
            print(f"listed_trim_offset = {code - listed_trim()}")
        print(f"untrimmed_nc = {measured[MID_CODE]:.4f}")
        print(f"trim_margin_codes = {margin}")
        print(f"error_pct = {error:.3f}")
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        print(sim.cpu_summary())
    return 0


if __name__ == "__main__":
    sys.exit(main())
