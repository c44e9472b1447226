"""Far end of the link as the logic's testbench sees it: reset detector, PRBS7 training, eye reports and
scrambled payload."""

import numpy as np

from navduo.logicbench.checks import bits_of
from navduo.model.taps import window_figure
from navduo.prbs import prbs

SILENT_WORDS = 8192
RESET_WORDS = 32
TRAINING_BITS = 4096
ZERO_BITS = 64
BITS_PER_WORD = 4
SCRAMBLER_PERIOD = (1 << 15) - 1

FRAME_BITS = 64
FRAMES = 48
FRAME_WORDS = FRAME_BITS // BITS_PER_WORD
REPORT_BITS = FRAMES * FRAME_BITS
MARKER = 0xF628
FIGURE_MAX = 255

# field: (first bit, width), sent in this order, most significant bit first
FIELDS = {
    "marker": (0, 16),
    "sequence": (16, 8),
    "figure": (24, 8),
    "spare": (32, 8),
    "check": (40, 24),
}
CHECKED_BITS = 40

# CRC-24 of OpenPGP (RFC 4880, "OpenPGP Message Format", section 6.1)
CRC_POLYNOMIAL = 0x864CFB
CRC_INITIAL = 0xB704CE
CRC_MASK = 0xFFFFFF

_SCRAMBLER = prbs(15, SCRAMBLER_PERIOD)


def scrambler(start, count):
    """Bits of the additive PRBS15 sequence, index 0 at the first bit after the PRBS7."""
    return _SCRAMBLER[(start + np.arange(count)) % SCRAMBLER_PERIOD]


def crc24(bits):
    """CRC-24 of a bit sequence, taken most significant bit first."""
    crc = CRC_INITIAL
    for bit in bits_of(bits):
        feedback = (crc >> 23) & 1 ^ int(bit)
        crc = (crc << 1) & CRC_MASK
        if feedback:
            crc ^= CRC_POLYNOMIAL
    return crc


def byte_bits(data):
    return np.unpackbits(np.frombuffer(bytes(data), np.uint8))


def field_bits(value, width):
    if not 0 <= value < 1 << width:
        raise ValueError(f"{value} does not fit {width} bits")
    return np.array([(value >> (width - 1 - index)) & 1 for index in range(width)], np.uint8)


def field_value(bits):
    value = 0
    for bit in bits:
        value = value << 1 | int(bit)
    return value


def frame(sequence, figure):
    """The 64 bits of one report frame, as sent."""
    head = np.concatenate([field_bits(MARKER, 16), field_bits(sequence, 8), field_bits(figure, 8),
                           field_bits(0, 8)])
    return np.concatenate([head, field_bits(crc24(head), 24)])


def read_frame(bits):
    """Every field of a frame, and whether its marker and check are right."""
    bits = bits_of(bits)
    if len(bits) != FRAME_BITS:
        raise ValueError(f"a frame has {FRAME_BITS} bits, not {len(bits)}")
    fields = {name: field_value(bits[first:first + width]) for name, (first, width) in FIELDS.items()}
    fields["good"] = fields["marker"] == MARKER and fields["check"] == crc24(bits[:CHECKED_BITS])
    return fields


class FarEnd:
    def __init__(self, payload=None, training_bits=TRAINING_BITS, reports=True, flips=(), measure=window_figure):
        # payload repeated from its first bit; zeros when none is given
        self.payload = np.zeros(1, np.uint8) if payload is None else bits_of(payload)
        if len(self.payload) == 0:
            raise ValueError("the payload is empty")
        if training_bits <= 0 or training_bits % BITS_PER_WORD:
            raise ValueError(f"a PRBS7 of {training_bits} bits is not a whole number of words")
        self.measure = measure
        self.training_bits = training_bits
        self.training = prbs(7, training_bits)
        self.reports = reports
        self.payload_start = training_bits + ZERO_BITS + (REPORT_BITS if reports else 0)
        self.flips = {int(index) for index in flips}
        self.counted = 0
        self.stopped = 0
        self.sent = None
        self.resets = 0
        self.clear()

    def clear(self):
        self.log = []
        self.stream = []
        self.received = []
        self.figures = {}
        self.frames = {}
        self.unmeasured = []

    @property
    def talking(self):
        return self.sent is not None

    @property
    def listening(self):
        """Whether the far end still needs samples for a frame to come."""
        return self.sent is not None and self.reports and self.sent < self.payload_start

    def talk(self):
        """Start the PRBS7 at once, as a far end left running by an earlier session would be."""
        self.counted = SILENT_WORDS
        self.sent = 0
        self.clear()

    def frame_start(self, sequence):
        """Stream bit of the first bit of frame sequence."""
        if not self.reports or not 0 <= sequence < FRAMES:
            raise ValueError(f"no frame {sequence}")
        return self.training_bits + ZERO_BITS + FRAME_BITS * sequence

    def payload_bits(self, start, count):
        """Payload bits before scrambling, counted from the payload's first bit."""
        return self.payload[(start + np.arange(count)) % len(self.payload)]

    def receive(self, pair):
        """The forward bits of a word and their samples, or None, once a word."""
        # nothing is kept before the first word sent, so that word k of the stream holds pair k
        if self.sent:
            self.received.append(pair)

    def figure(self, sequence):
        """Figure of the window that ended at the start of frame sequence, from the 16 words before it."""
        first = self.frame_start(sequence) // BITS_PER_WORD - FRAME_WORDS
        window = [pair for pair in self.received[first:first + FRAME_WORDS] if pair is not None]

        # a window with the forward tails off still sends its frame, so that every boundary stays where it is
        if not window:
            self.unmeasured.append(sequence)
            figure = 0
        else:
            bits = np.concatenate([np.asarray(bits) for bits, _ in window])
            samples = np.concatenate([np.asarray(samples, float) for _, samples in window])
            figure = int(self.measure(bits, samples))
        if not 0 <= figure <= FIGURE_MAX:
            raise ValueError(f"a figure of {figure} does not fit 8 bits")
        self.figures[sequence] = figure
        return figure

    def plaintext(self, index):
        """Four bits of the stream before scrambling, from stream bit index on."""
        start = self.training_bits + ZERO_BITS
        if index < start:
            return np.zeros(BITS_PER_WORD, np.uint8)
        if index < self.payload_start:
            sequence, position = divmod(index - start, FRAME_BITS)
            if sequence not in self.frames:
                self.frames[sequence] = frame(sequence, self.figure(sequence))
            return self.frames[sequence][position:position + BITS_PER_WORD]
        data = self.payload_bits(index - self.payload_start, BITS_PER_WORD)
        self.log.append((index - self.payload_start, data))
        return data

    def word(self, clock_running, forward_on):
        """Back-channel bits of one word, or None while the far end is silent."""
        # without pad_ck the far end has no bit clock, so its driver parks at mid level
        if not clock_running:
            self.stopped += 1
            if self.stopped == RESET_WORDS:
                self.counted = 0
                self.sent = None
                self.resets += 1
                self.clear()
            return None
        self.stopped = 0

        if self.sent is None:
            if forward_on:
                self.counted += 1
            if self.counted >= SILENT_WORDS:
                self.sent = 0
            return None

        index = self.sent
        self.sent += BITS_PER_WORD
        if index < self.training_bits:
            bits = self.training[index:index + BITS_PER_WORD].copy()
        else:
            bits = self.plaintext(index) ^ scrambler(index - self.training_bits, BITS_PER_WORD)
        for position in range(BITS_PER_WORD):
            if index + position in self.flips:
                bits[position] ^= 1
        self.stream.append(bits)
        return bits

    def payload_sent(self):
        """Payload bits sent so far, before scrambling, with the payload index of the first."""
        if not self.log:
            return 0, np.zeros(0, np.uint8)
        return self.log[0][0], np.concatenate([data for _, data in self.log])

    def sent_stream(self):
        """Every bit sent since the far end last started talking, after scrambling and flips."""
        if not self.stream:
            return np.zeros(0, np.uint8)
        return np.concatenate(self.stream)
