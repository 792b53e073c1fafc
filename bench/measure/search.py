"""Bisection and the test-mode trim search"""

TRIM_MIN, TRIM_MAX = -16, 15


def bisect(decide, low, high, steps):
    """Narrow [low, high] around the point where decide turns from False to True.

    decide(low) must be False and decide(high) True. Returns the last
    (low, high) pair after steps halvings.
    """
    if steps < 1:
        raise ValueError("bisection needs one step or more")
    if low >= high:
        raise ValueError("low must lie below high")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return low, high


def trim_search(first_decisions, channels=1):
    """The product's test-mode sign search, for several comparators at once.

    first_decisions(codes) takes one trim code a channel and returns, for
    each, the first decision (True for outp) that the channel gives in test
    mode with that code. The decision rises with the code, and the test-mode
    half step puts its boundary half a step early, so the lowest code that
    gives True is the one nearest to zero offset. Five trials find it, as a
    successive approximation over offset-binary codes, and every channel
    takes its own path through them.
    """
    span = TRIM_MAX - TRIM_MIN + 1
    found = [0] * channels
    weight = span // 2
    while weight:
        trials = [TRIM_MIN + value + weight - 1 for value in found]
        decisions = first_decisions(trials)
        if len(decisions) != channels:
            raise ValueError(f"{len(decisions)} decisions for {channels} channels")
        found = [value if decision else value + weight for value, decision in zip(found, decisions)]
        weight //= 2
    return [TRIM_MIN + min(value, span - 1) for value in found]
