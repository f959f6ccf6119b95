"""The power-up trim search on the loop model. rtl/trim_search.sv is held to this code for code."""

from model import ideal_loop

BITS = 5
TOP_CODE = (1 << BITS) - 1
START_CODE = 1 << (BITS - 1)
SETTLE_CYCLES = 16
COUNT_CYCLES = 4096


def search(offset_at, settle=SETTLE_CYCLES, length=COUNT_CYCLES, first_bit=0, loop=None):
    """Trim code that the search keeps, and every (code, count) that it made, in order.

    offset_at(code) is the input-referred offset at a trim code as a fraction of full scale. short is
    high throughout, so the loop sees the offset alone, and it runs on from reset without a break.
    Each bit from the top is tried and kept while the count of ones stays above half the cycles. One
    more count at the code above the result follows, and the nearer of the two counts to half is kept.
    When no bit was kept, 00001 was the last trial, so that count goes to 00000 instead. At 11111
    there is no code above, and the search ends after five counts.

    loop, when given, is run in place of a fresh ideal loop, so that a bench can add noise of its own.
    It must come straight from reset, with an offset attribute and run(x, cycles) as in ideal_loop.Loop,
    and its own first bit then stands for first_bit.
    """
    if loop is None:
        loop = ideal_loop.Loop(first_bit=first_bit)
    middle = length // 2
    counts = []

    def count(code):
        loop.offset = offset_at(code)
        loop.run(0.0, settle)
        ones = sum(loop.run(0.0, length))
        counts.append((code, ones))
        return ones

    # binary search from the top bit
    code = 0
    kept = None
    for bit in range(BITS - 1, -1, -1):
        trial = code | 1 << bit
        ones = count(trial)
        if ones > middle:
            code, kept = trial, ones
    if code == TOP_CODE:
        return code, counts

    # last count, then the nearer of the two
    if kept is None:
        above = ones
        kept = count(code)
    else:
        above = count(code + 1)
    if abs(above - middle) < abs(kept - middle):
        code += 1
    return code, counts
