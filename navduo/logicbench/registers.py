"""Register map and state codes of navduo_logic, as doc/registers.rst gives them."""

CONTROL = 0x00
STATUS = 0x04
CODES = 0x08
ECHO_LAG = 0x0C
OVERRIDE = 0x10
POST_TAPS = 0x14
ERRORS = 0x18
TIMEOUT_CAL = 0x1C
TIMEOUT_LINK = 0x20
TIMEOUT_TAPS = 0x24

START = 1 << 0
IDLE = 1 << 1
PAYLOAD = 1 << 2
RESTART = 1 << 3
ADAPT = 1 << 4

STATE_SHIFT = 0
CAUSE_SHIFT = 4
CAUSE_MASK = 0xF
FAIL_STATE_SHIFT = 8
BACK_LOCK_SHIFT = 12
RX_VALID_SHIFT = 13
ADAPT_FAILED_SHIFT = 14
PASS_MASK_SHIFT = 16
ECHO_LAG_MASK = 0x3F
HYB_MID = 16

CODE_FIELDS = {
    "hyb": (CODES, 0, 5),
    "ofs": (CODES, 8, 6),
    "sel": (CODES, 16, 3),
    "post": (CODES, 20, 3),
    "post_register": (POST_TAPS, 0, 3),
}

# every field of the CODES register, as the ports carry them
CODES_FIELDS = {
    "hyb": (0, 5),
    "ofs": (8, 6),
    "sel": (16, 3),
    "post": (20, 3),
}

STATE_NAMES = ["RESET", "BIAS", "LINK_RESET", "OFFSET", "FORWARD_ON", "HYBRID", "WAIT_BACK", "TRAIN", "RUN", "IDLE",
               "FAIL", "TAPS"]
RESET, BIAS, LINK_RESET, OFFSET, FORWARD_ON, HYBRID, WAIT_BACK, TRAIN, RUN, IDLE_STATE, FAIL, TAPS = range(12)

CAUSES = {
    "none": 0,
    "offset_range": 1,
    "hybrid_range": 2,
    "no_back_channel": 3,
    "no_phase": 4,
    "offset_timeout": 5,
    "hybrid_timeout": 6,
    "train_timeout": 7,
}

TIMEOUT_RESET = {"offset": 2048, "hybrid": 4096, "wait_back": 8192, "train": 2048, "taps": 2048}
POST_TAPS_RESET = 2
WAIT_BACK_TIMEOUT = TIMEOUT_RESET["wait_back"]


def state_name(code):
    return STATE_NAMES[code] if 0 <= code < len(STATE_NAMES) else f"unknown ({code})"


def cause_name(code):
    for name, value in CAUSES.items():
        if value == code:
            return name
    return f"unknown ({code})"


def override(hyb=None, ofs=None, sel=None):
    """OVERRIDE value that holds each code given (ofs in port encoding) and leaves the others free."""
    value = 0
    for code, shift, width, enable in ((hyb, 0, 5, 7), (ofs, 8, 6, 15), (sel, 16, 3, 23)):
        if code is None:
            continue
        if not 0 <= code < 1 << width:
            raise ValueError(f"code {code} does not fit {width} bits")
        value |= code << shift | 1 << enable
    return value


def timeouts(low_words, high_words):
    """TIMEOUT_CAL (offset, hybrid) or TIMEOUT_LINK (wait_back, train) value."""
    for words in (low_words, high_words):
        if not 0 <= words <= 0xFFFF:
            raise ValueError(f"a time-out of {words} words does not fit 16 bits")
    return high_words << 16 | low_words


def fields(value, layout):
    return {name: (value >> shift) & ((1 << width) - 1) for name, (shift, width) in layout.items()}
