"""Register map and state codes of navduo_logic, as doc/registers.rst gives them."""

CONTROL = 0x00
STATUS = 0x04
CODES = 0x08
ECHO_LAG = 0x0C
OVERRIDE = 0x10
POST_TAPS = 0x14
ERRORS = 0x18

START = 1 << 0
IDLE = 1 << 1
PAYLOAD = 1 << 2
RESTART = 1 << 3

STATE_SHIFT = 0
CAUSE_SHIFT = 4
CAUSE_MASK = 0xF
ECHO_LAG_MASK = 0x3F

CODE_FIELDS = {
    "hyb": (CODES, 0, 5),
    "ofs": (CODES, 8, 6),
    "sel": (CODES, 16, 3),
    "post": (POST_TAPS, 0, 3),
}

STATE_NAMES = ["RESET", "BIAS", "LINK_RESET", "OFFSET", "FORWARD_ON", "HYBRID", "WAIT_BACK", "TRAIN", "RUN", "IDLE",
               "FAIL"]
RESET, BIAS, LINK_RESET, OFFSET, FORWARD_ON, HYBRID, WAIT_BACK, TRAIN, RUN, IDLE_STATE, FAIL = range(11)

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

WAIT_BACK_TIMEOUT = 8192


def state_name(code):
    return STATE_NAMES[code] if 0 <= code < len(STATE_NAMES) else f"unknown ({code})"


def cause_name(code):
    for name, value in CAUSES.items():
        if value == code:
            return name
    return f"unknown ({code})"
