"""Midpoint trim search as whitap_trim_calibration runs it, for the model and the benches."""

from dataclasses import dataclass

SETTINGS = tuple(range(-3, 4))

# decisions, as the direction in which the setting moves
LATE = -1
BALANCED = 0
EARLY = 1


@dataclass(frozen=True)
class Result:
    setting: int
    done: bool
    fail: bool
    tried: tuple


def decision(unswapped, swapped):
    """One decision from spc_out with spc_swap 0 and then with spc_swap 1.

    spc_out = 1 says the midpoint is late without the swap and early with it, so two readings that
    agree mean the difference lies inside the comparator's offset.
    """
    if unswapped not in (0, 1) or swapped not in (0, 1):
        raise ValueError(f"spc_out readings must be 0 or 1, not {unswapped!r} and {swapped!r}")
    if unswapped and not swapped:
        return LATE
    if swapped and not unswapped:
        return EARLY
    return BALANCED


def search(decide):
    """Run the search; decide(setting) returns LATE, BALANCED or EARLY at that setting.

    We decide at 0, move 2 towards the decision, decide, move 1 towards it and decide once more.
    A balanced decision ends the search where it is taken. After a third one-sided decision the best
    place lies between the last setting and its neighbour in the direction of that decision, which
    has already pointed back at it. The two are equal on this evidence, so we keep the one nearer 0.
    Past an end of the range there is no neighbour, and the search ends there with fail.
    """
    tried = []

    def ask(setting):
        answer = decide(setting)
        if answer not in (LATE, BALANCED, EARLY):
            raise ValueError(f"a decision must be -1, 0 or +1, not {answer!r}")
        tried.append((setting, answer))
        return answer

    setting = 0
    for move in (2, 1):
        answer = ask(setting)
        if answer == BALANCED:
            return Result(setting, True, False, tuple(tried))
        setting += move * answer

    answer = ask(setting)
    if answer == BALANCED:
        return Result(setting, True, False, tuple(tried))
    neighbour = setting + answer
    if neighbour not in SETTINGS:
        return Result(setting, False, True, tuple(tried))
    return Result(min(setting, neighbour, key=abs), True, False, tuple(tried))


def decision_sequences():
    """Every sequence of decisions the search can meet, each as a tuple of LATE, BALANCED and EARLY."""
    sequences = []

    def extend(prefix):
        for answer in (LATE, BALANCED, EARLY):
            sequence = prefix + (answer,)
            if answer == BALANCED or len(sequence) == 3:
                sequences.append(sequence)
            else:
                extend(sequence)

    extend(())
    return sequences


def replay(sequence):
    """The search fed one sequence of decisions in order."""
    answers = iter(sequence)
    result = search(lambda setting: next(answers))
    if len(result.tried) != len(sequence):
        raise ValueError(f"the search took {len(result.tried)} of the {len(sequence)} decisions given")
    return result
