# Interpolator steering decode

CODES = 64
CELLS = 16
QUADRANT = CODES // 4


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"interpolator code must be an integer, not {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"interpolator code {code} is outside 0..{CODES - 1}")


def _canonical(code):
    quadrant, position = divmod(code, QUADRANT)
    if quadrant % 2 == 0:
        steer = [1 if cell < position else 0 for cell in range(CELLS)]
    else:
        steer = [1 if cell >= position else 0 for cell in range(CELLS)]
    sign_i = 1 if quadrant in (1, 2) else 0
    sign_q = 1 if quadrant in (2, 3) else 0
    return steer, sign_i, sign_q


def empty_pairs(steer):
    """Return (I empty, Q empty) for a list of steering bits."""
    on_q = sum(steer)
    return on_q == CELLS, on_q == 0


def decode(code, signs=None):
    """Steering bits (1 = cell on the Q pair) and the I and Q sign bits of a code.

    A pair that carries no cell at this code may keep the sign given in
    signs = (sign_i, sign_q); the sign of a pair that carries cells is fixed
    by the quadrant and must match.
    """
    _check_code(code)
    steer, sign_i, sign_q = _canonical(code)
    if signs is None:
        return steer, sign_i, sign_q

    if len(signs) != 2 or any(isinstance(bit, bool) or bit not in (0, 1) for bit in signs):
        raise ValueError(f"signs must be two bits (sign_i, sign_q), not {signs!r}")
    empty_i, empty_q = empty_pairs(steer)
    given_i, given_q = signs
    if given_i != sign_i and not empty_i:
        raise ValueError(f"code {code} carries cells on I, so sign_i must be {sign_i}")
    if given_q != sign_q and not empty_q:
        raise ValueError(f"code {code} carries cells on Q, so sign_q must be {sign_q}")
    return steer, given_i, given_q


def _state(steer, sign_i, sign_q):
    return list(steer), sign_i, sign_q


def _step(state, target):
    """Line events from state to the adjacent code's state target."""
    steer, sign_i, sign_q = state
    goal_steer, goal_i, goal_q = target
    moved = [cell for cell in range(CELLS) if steer[cell] != goal_steer[cell]]
    if len(moved) != 1:
        raise ValueError("adjacent codes must differ in exactly one steering bit")

    # Change a sign before the move while its pair is still empty
    out = []
    empty_i, empty_q = empty_pairs(steer)
    if sign_i != goal_i and empty_i:
        sign_i = goal_i
        out.append(_state(steer, sign_i, sign_q))
    if sign_q != goal_q and empty_q:
        sign_q = goal_q
        out.append(_state(steer, sign_i, sign_q))

    # Move the one cell
    steer = list(steer)
    steer[moved[0]] = goal_steer[moved[0]]
    out.append(_state(steer, sign_i, sign_q))

    # Change a sign after the move once its pair has emptied
    empty_i, empty_q = empty_pairs(steer)
    for index, goal, empty in ((1, goal_i, empty_i), (2, goal_q, empty_q)):
        if (sign_i, sign_q)[index - 1] != goal:
            if not empty:
                raise ValueError("a sign would change while its pair carries a cell")
            if index == 1:
                sign_i = goal
            else:
                sign_q = goal
            out.append(_state(steer, sign_i, sign_q))
    return out


def events(code_from, code_to):
    """Line states from code_from to code_to, one line changing per entry.

    The first entry is the state of code_from. The walk takes the shorter
    way round the 64 codes, forward on a tie.
    """
    _check_code(code_from)
    _check_code(code_to)
    forward = (code_to - code_from) % CODES
    direction = 1 if forward <= CODES // 2 else -1
    count = forward if direction == 1 else CODES - forward

    states = [_state(*decode(code_from))]
    code = code_from
    for _ in range(count):
        code = (code + direction) % CODES
        states += _step(states[-1], decode(code))
    return states


sequence = events


def changed_line(before, after):
    """Name of the one line that differs between two states (sd0..sd15, si, sq)."""
    names = [f"s{cell}" for cell in range(CELLS) if before[0][cell] != after[0][cell]]
    names += ["si"] if before[1] != after[1] else []
    names += ["sq"] if before[2] != after[2] else []
    if len(names) != 1:
        raise ValueError(f"states differ in {len(names)} lines, not one")
    return names[0]
