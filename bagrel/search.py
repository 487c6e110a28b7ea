"""Candidates screened by a part's model, then run on its bench in order of area."""


def least_area(evaluated):
    """The candidate of least area that the model passes, the first of equal ones; None when none does."""
    feasible = [candidate for candidate in evaluated if not candidate.failed]
    return min(feasible, key=lambda candidate: candidate.area) if feasible else None


def bench_in_order(pool, bench, limit):
    """The first candidate of pool in order of area that bench passes, and every candidate benched.

    bench(candidate, index) returns the constraints that the candidate misses on the bench.
    Candidates of equal area keep their order in pool, and at most limit are run."""
    if limit < 1:
        raise ValueError(f"bench limit {limit} runs no candidate")
    benched = []
    for index, candidate in enumerate(sorted(pool, key=lambda candidate: candidate.area)[:limit]):
        candidate.missed = list(bench(candidate, index))
        benched.append(candidate)
        if not candidate.missed:
            return candidate, benched
    return None, benched
