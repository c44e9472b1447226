"""Far end of the link as the logic's testbench sees it: reset detector, PRBS7 training and scrambled payload."""

import numpy as np

from navduo.logicbench.checks import bits_of
from navduo.prbs import prbs

SILENT_WORDS = 8192
RESET_WORDS = 32
TRAINING_BITS = 16384
PREAMBLE_BITS = 64
BITS_PER_WORD = 4
SCRAMBLER_PERIOD = (1 << 15) - 1

_SCRAMBLER = prbs(15, SCRAMBLER_PERIOD)


def scrambler(start, count):
    """Bits of the additive PRBS15 sequence, counted from the first payload bit."""
    return _SCRAMBLER[(start + np.arange(count)) % SCRAMBLER_PERIOD]


class FarEnd:
    def __init__(self, payload=None):
        # user payload after the preamble, repeated; zeros when none is given
        self.payload = np.zeros(1, np.uint8) if payload is None else bits_of(payload)
        if len(self.payload) == 0:
            raise ValueError("the payload is empty")
        self.training = prbs(7, TRAINING_BITS)
        self.counted = 0
        self.stopped = 0
        self.sent = None
        self.resets = 0
        self.log = []

    @property
    def talking(self):
        return self.sent is not None

    def talk(self):
        """Start the PRBS7 at once, as a far end left running by an earlier session would be."""
        self.counted = SILENT_WORDS
        self.sent = 0
        self.log = []

    def payload_bits(self, start, count):
        """Payload bits before scrambling, counted from the first bit after the PRBS7."""
        index = start + np.arange(count)
        user = self.payload[np.maximum(index - PREAMBLE_BITS, 0) % len(self.payload)]
        return np.where(index < PREAMBLE_BITS, 0, user).astype(np.uint8)

    def word(self, clock_running, forward_on):
        """Back-channel bits of one word, or None while the far end is silent."""
        # without pad_ck the far end has no bit clock, so its driver parks at mid level
        if not clock_running:
            self.stopped += 1
            if self.stopped == RESET_WORDS:
                self.counted = 0
                self.sent = None
                self.resets += 1
                self.log = []
            return None
        self.stopped = 0

        if self.sent is None:
            if forward_on:
                self.counted += 1
            if self.counted >= SILENT_WORDS:
                self.sent = 0
            return None

        index = self.sent + np.arange(BITS_PER_WORD)
        self.sent += BITS_PER_WORD
        if index[-1] < TRAINING_BITS:
            return self.training[index]
        offset = index[0] - TRAINING_BITS
        data = self.payload_bits(offset, BITS_PER_WORD)
        self.log.append((offset, data))
        return data ^ scrambler(offset, BITS_PER_WORD)

    def payload_sent(self):
        """Payload bits sent so far, before scrambling, with the index of the first."""
        if not self.log:
            return 0, np.zeros(0, np.uint8)
        return self.log[0][0], np.concatenate([data for _, data in self.log])
