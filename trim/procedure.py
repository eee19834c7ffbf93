"""Production trim of the buffer offset, as run by the tester."""

import numpy as np

BITS = 6
CODES = 1 << BITS
TRIM_TEMP_C = 27

# Near the flip the open-loop output slews at about Iu/Cc, and with a tenth of
# a step of overdrive it needs about 2.5 ms to cross mid-supply from the
# opposite rail, so every decision waits 3 ms before tout is read.
WAIT_S = 3e-3


def search(decide, bits=BITS):
    """Successive approximation for the code nearest zero offset.

    decide(code) loads the code with cmp = 1, waits WAIT_S and returns True
    when tout reads above vdd/2, which means the code is too high. The extra
    unit of comparator mode lowers the offset by half a step, so tout is high
    exactly when the buffer offset halfway between code - 1 and code is
    positive, and the highest code that reads low is the nearest one.

    Each bit is decided once, most significant first, starting from the reset
    code 32. The code found at 27 C is written to the register once and held
    over temperature and supply.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if not decide(trial):
            code = trial
    return code


def expected_codes(offsets_v):
    """Best code and the code that the search should find, from buffer offsets.

    offsets_v holds out - inp in buffer mode at every code. The best code has
    the smallest magnitude. The search is replayed with the comparator's flip
    placed midway between the offsets of adjacent codes.
    """
    offsets = np.asarray(offsets_v, dtype=float)
    if offsets.shape != (CODES,) or not np.all(np.isfinite(offsets)):
        raise ValueError(f"expected {CODES} finite offsets, got {offsets!r}")
    best = int(np.argmin(np.abs(offsets)))
    expected = search(lambda code: offsets[code - 1] + offsets[code] > 0)
    return best, expected
