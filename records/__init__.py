# ---------------------------------------------------------------------------
# records -- long records of the error model, outside the sign-off
# ---------------------------------------------------------------------------

from benches import characterise, sim


def characterise_all(conditions, parallel):
    """Blocks for each {tag: Conditions}, at most `parallel` pair runs at once."""
    jobs = {}
    for tag, value in conditions.items():
        jobs |= characterise.jobs(value, tag)
    keys = list(jobs)
    results = {}
    for first in range(0, len(keys), parallel):
        batch = {key: jobs[key] for key in keys[first:first + parallel]}
        results |= sim.run_pairs(batch)

    blocks = {}
    for tag, value in conditions.items():
        phases = {(code, code_trim): characterise.run_phase(waves, value)
                  for (key, code, code_trim), (_, waves) in results.items() if key == tag}
        blocks[tag] = characterise.blocks_from_phases(phases, value)
    return blocks
