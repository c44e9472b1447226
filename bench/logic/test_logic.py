import copy
import json
import os
import pathlib

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge

from navduo.logicbench import registers as regs
from navduo.logicbench.checks import (best_alignment, payload_mismatches, prbs7_errors, repeats, restage, run_centre,
                                     runs)
from navduo.logicbench.farend import FIELDS, FRAME_BITS, FRAME_WORDS, FRAMES, TRAINING_BITS, ZERO_BITS, FarEnd
from navduo.model import taps
from navduo.model.link import LinkModel

BRINGUP_WORDS = 13000
SETTLE_WORDS = 8
# words between the release of rst_n and the first word of the trace
RELEASE_WORDS = 4

# decisions of a word reach the logic one word after its forward bits
BENCH_LATENCY_UI = 32

EXCESS_ECHO_VPP = 1.0
EXCESS_OFFSET_V = 0.1

# the idle case moves the trained offset code off zero with this much offset
IDLE_OFFSET_V = 0.01

# codes held by override in the cases that use the ideal slicer, away from their reset values
HELD_HYB = 13
HELD_OFS = 0x23

# phases at which the ideal slicer returns noise in the trained-phase case: the longest passing run
# is 3 to 6, so its centre (4) differs from its start and from the lowest passing phase (1)
NOISY_PHASES = (0, 2, 7)
NOISY_CENTRE = 4

# words per phase in the capture case: settling after the change, then the measured window
CAPTURE_SETTLE_WORDS = 16
CAPTURE_WORDS = 32
# the logic's word-side decisions hold the bench's decisions this many bits later at every phase
CAPTURE_DELAY_BITS = 10

TIMEOUT_WORDS = {"offset": 64, "hybrid": 128, "train": 100, "taps": 64}

# delays in bits tried between the far end's stream and the decisions
STREAM_DELAYS = range(16)

# The far end's shortest PRBS7 covers WAIT_BACK's search of eight phases of 32 words, TRAIN's 289 words
# and 16 words for the checker's flush and relock in TAPS, with 15 words to spare. Its case leaves only
# phase 6 clean, so that WAIT_BACK searches six phases first and the trained phase differs from TRAIN's
# last, which restarts the checker in TAPS.
SHORT_PRBS7_WORDS = 8 * 32 + 289 + 16 + 15
SEARCH_PHASE = 6

# register value that the idle case writes, two steps or more below the model's best tap at ss
FAR_REGISTER_TAP = 0

# words of payload that the exact payload cases compare
PAYLOAD_WORDS = 2048


def unpack(value, width):
    return [(value >> index) & 1 for index in range(width)]


def signed(ofs_code):
    return -(ofs_code & 0x1F) if ofs_code & 0x20 else ofs_code & 0x1F


class Bench:
    def __init__(self, dut, link, farend, seed):
        self.dut = dut
        self.link = link
        self.farend = farend
        self.stuck = None
        self.stuck_level = None
        self.stuck_from_state = None
        self.writes = []
        self.writing = False
        self.trace = []
        self.talk_word = None
        self.ideal = False
        self.noisy_phases = ()
        self.noise = np.random.default_rng(seed)
        self.template = link
        self.key = None
        self.boundaries = []
        self.sums = None
        self.counts = None
        self.summed = False

    # one word of the link: far end, model and slicer
    async def step(self):
        dut = self.dut
        await RisingEdge(dut.word_ready)
        out = int(dut.outputs.value)
        sample = {
            "state": out >> 28,
            "en_fc": (out >> 24) & 0xF,
            "en_ck": (out >> 23) & 1,
            "en_bc": (out >> 22) & 1,
            "post": (out >> 19) & 7,
            "hyb": (out >> 14) & 0x1F,
            "ofs": (out >> 8) & 0x3F,
            "sel": (out >> 5) & 7,
            "rx_valid": (out >> 4) & 1,
            "rx_word": out & 0xF,
            "forward": int(dut.fwd_word.value),
            "captured": int(dut.captured.value),
        }
        forward = unpack(sample["forward"], 32) if sample["en_fc"] else None
        back = self.farend.word(sample["en_ck"] == 1, sample["en_fc"] == 0xF)
        if self.talk_word is None and back is not None:
            self.talk_word = len(self.trace)

        # The far end's samples are taken only while its windows can still reach a frame, because
        # they cost about as much as the decisions; the first window is 1024 words after it starts
        # talking, far beyond the few words of history that the samples need.
        if self.farend.listening:
            self.farend.receive(self.link.forward_word(forward, sample["post"], back))

        # the phase that phmux selects for this word, not the port's value,
        # which reaches the link model a word late
        if self.ideal:
            decisions = list(back) if back is not None else [0] * 4
        else:
            decisions = self.link.word(sample["hyb"], sample["ofs"], int(dut.phase_next.value), forward, back,
                                       post_taps=sample["post"])
        decisions = [int(bit) for bit in decisions]

        # the ideal slicer's noisy phases follow the slicer clock at once
        if int(dut.phase_next.value) in self.noisy_phases:
            decisions = [int(bit) for bit in self.noise.integers(0, 2, 4)]
        if self.stuck_from_state is not None and sample["state"] == self.stuck_from_state:
            self.stuck_from_state = None
            self.stuck = self.stuck_level
        if self.stuck is not None:
            decisions = [self.stuck] * 4
        if not sample["en_bc"]:
            decisions = [0, 0, 0, 0]
        dut.dec_next.value = sum(bit << index for index, bit in enumerate(decisions))
        sample["decisions"] = decisions
        sample["talking"] = back is not None

        if self.writes:
            address, data = self.writes.pop(0)
            dut.reg_we.value = 1
            dut.reg_addr.value = address
            dut.reg_wdata.value = data
            self.writing = True
        elif self.writing:
            dut.reg_we.value = 0
            self.writing = False
        if sample["state"] == regs.TAPS:
            self.watch_taps(len(self.trace))
        self.trace.append(sample)
        return sample

    def watch_taps(self, word):
        """Frames as the logic takes them at each boundary, and its sums and counts once they have moved."""
        logic = self.dut.dut
        if not self.trace or self.trace[-1]["state"] != regs.TAPS:
            self.boundaries, self.sums, self.counts, self.summed = [], None, None, False
        if self.summed:
            self.sums = [int(logic.taps.sums[tap].value) for tap in range(7)]
            self.counts = [int(logic.taps.counts[tap].value) for tap in range(7)]
        self.summed = bool(int(logic.boundary.value))
        if self.summed:
            self.boundaries.append({"word": word, "frame": int(logic.boundary_frame.value) - 1,
                                    "good": int(logic.frame_good.value), "figure": int(logic.frame_figure.value),
                                    "label": int(logic.taps.reported.value)})

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        dut.tx_word.value = 0
        dut.dec_next.value = 0
        for _ in range(4):
            await RisingEdge(dut.word_ready)
        dut.rst_n.value = 1
        for _ in range(RELEASE_WORDS):
            await RisingEdge(dut.word_ready)

    async def write(self, address, data):
        self.writes.append((address, data))
        while self.writes:
            await self.step()
        await self.step()

    async def read(self, address):
        self.dut.reg_addr.value = address
        await self.step()
        await self.step()
        return int(self.dut.reg_rdata.value)

    async def run(self, words, until=None):
        for _ in range(words):
            sample = await self.step()
            if until is not None and until(sample):
                return sample
        return None

    async def codes(self):
        codes = {}
        for name, (address, shift, width) in regs.CODE_FIELDS.items():
            codes[name] = (await self.read(address) >> shift) & ((1 << width) - 1)
        return codes

    async def status(self):
        value = await self.read(regs.STATUS)
        return (value >> regs.STATE_SHIFT) & 0xF, (value >> regs.CAUSE_SHIFT) & regs.CAUSE_MASK

    async def adapt_failed(self):
        return (await self.read(regs.STATUS) >> regs.ADAPT_FAILED_SHIFT) & 1

    async def fail_state(self):
        return (await self.read(regs.STATUS) >> regs.FAIL_STATE_SHIFT) & 0xF

    async def pass_mask(self):
        return (await self.read(regs.STATUS) >> regs.PASS_MASK_SHIFT) & 0xFF

    async def read_back(self):
        """Every field of CODES, and the ports as they stood at the read."""
        fields = regs.fields(await self.read(regs.CODES), regs.CODES_FIELDS)
        return fields, {name: self.trace[-1][name] for name in regs.CODES_FIELDS}

    async def trained_phase(self):
        """Whether the trained phase is the centre of the pass mask and CODES reads back the ports, and a text."""
        mask = await self.pass_mask()
        fields, ports = await self.read_back()
        centre = run_centre(mask) if mask else None
        passed = centre is not None and fields["sel"] == centre and fields == ports
        return passed, (f"pass mask {mask:08b}, centre {centre}, CODES sel {fields['sel']}, "
                        f"CODES equal to the ports {fields == ports}")

    def first(self, state):
        for index in range(len(self.trace)):
            if self.trace[index]["state"] == state:
                return index
        return None

    def entries(self, state):
        """Words at which the state was entered."""
        return [index for index in range(len(self.trace)) if self.trace[index]["state"] == state
                and (index == 0 or self.trace[index - 1]["state"] != state)]

    def stream_errors(self, start, stop):
        """(delay in bits, mismatches) of the decisions of words start to stop against the far end's stream."""
        if self.talk_word is None or start < self.talk_word or stop <= start:
            return None
        return best_alignment(self.decisions(start, stop), self.farend.sent_stream(), 4 * (start - self.talk_word),
                              STREAM_DELAYS)

    def payload_word(self):
        return self.talk_word + self.farend.payload_start // 4

    def received_payload(self):
        """Trace word of the first rx_valid, whether rx_valid held from it, and the bits received from it."""
        valid = [index for index, sample in enumerate(self.trace) if sample["rx_valid"]]
        if not valid:
            return None, False, np.zeros(0, np.uint8)
        first = valid[0]
        held = len(valid) == len(self.trace) - first
        received = np.array([bit for sample in self.trace[first:] for bit in unpack(sample["rx_word"], 4)],
                            np.uint8)
        return first, held, received

    def model_figures(self):
        """The model's figures of every tap on this case's line, computed once per line and simulator."""
        if self.key not in FIGURES:
            FIGURES[self.key] = taps.tap_figures(copy.deepcopy(self.template))
        return FIGURES[self.key]

    def model_tap(self, register):
        figures = self.model_figures()
        return taps.adapted_tap({tap: found.mean for tap, found in figures.items()}, register)

    def decisions(self, start, stop):
        return [bit for sample in self.trace[start:stop] for bit in sample["decisions"]]


def write_trace(path, trace):
    columns = {"first_word": RELEASE_WORDS + 1}
    for name in ("state", "en_fc", "hyb", "sel", "post"):
        columns[name] = [sample[name] for sample in trace]
    columns["ofs"] = [signed(sample["ofs"]) for sample in trace]
    pathlib.Path(path).write_text(json.dumps(columns))


def load_link(spec):
    if "corner" in spec:
        if "length_mm" in spec:
            return LinkModel.load(spec["corner"], length_mm=float(spec["length_mm"]))
        return LinkModel.load(spec["corner"])
    return LinkModel.from_params(spec["params"])


def exact_payload(bench, expected_words):
    """Whether rx_valid held from its first word, and every bit received since equals the payload from its first bit."""
    first, held, received = bench.received_payload()
    if first is None:
        return False, "rx_valid never asserted"
    first_sent, sent = bench.farend.payload_sent()
    try:
        mismatches = payload_mismatches(received, first_sent, sent)
    except ValueError as error:
        return False, f"rx_valid from word {first - bench.payload_word()} after the payload's first word, {error}"
    passed = held and len(received) >= 4 * expected_words and mismatches == 0
    return passed, (f"rx_valid from word {first - bench.payload_word()} after the payload's first word, held {held}, "
                    f"{len(received)} bits against the payload from its first bit, {mismatches} amiss")


async def start(dut, link, seed, setup=None):
    setup = setup or {}
    link.reset(seed)
    dut.decision_seed.value = seed
    farend = FarEnd(setup.get("payload"), training_bits=setup.get("training_bits", TRAINING_BITS),
                    reports=setup.get("reports", True), flips=setup.get("flips", ()))
    bench = Bench(dut, link, farend, seed)
    if "noisy_phases" in setup:
        bench.ideal = True
        bench.noisy_phases = setup["noisy_phases"]
    await bench.reset()
    lag = round(link.echo_lag_ui) + BENCH_LATENCY_UI
    if not 0 <= lag <= regs.ECHO_LAG_MASK:
        raise ValueError(f"an echo lag of {lag} UI does not fit ECHO_LAG")
    bench.lag_reset = await bench.read(regs.ECHO_LAG) & regs.ECHO_LAG_MASK
    bench.lag = lag
    if lag != bench.lag_reset:
        await bench.write(regs.ECHO_LAG, lag)
    for address, value in setup.get("writes", ()):
        await bench.write(address, value)
    bench.adapt = setup.get("adapt", True)
    bench.control = regs.ADAPT if bench.adapt else 0
    if setup.get("talk_early"):
        await bench.write(regs.OVERRIDE, regs.override(hyb=regs.HYB_MID, ofs=0))
    await bench.write(regs.CONTROL, regs.START | bench.control)
    if setup.get("talk_early"):
        await talk_after_link_reset(bench)
    return bench


async def talk_after_link_reset(bench):
    """The far end talking from the end of LINK_RESET, as one that missed the reset would.

    The cases that take this shortcut hold hyb_code and ofs_code, because OFFSET and HYBRID need a silent
    far end; at tt the held 16 and 0 are the codes that training finds.
    """
    await bench.run(BRINGUP_WORDS, until=lambda sample: sample["state"] == regs.LINK_RESET)
    await bench.run(BRINGUP_WORDS, until=lambda sample: sample["state"] != regs.LINK_RESET)
    bench.farend.talk()


async def bring_up(bench, limit=BRINGUP_WORDS):
    await bench.run(limit, until=lambda sample: sample["state"] in (regs.RUN, regs.FAIL))
    return bench.trace[-1]["state"] == regs.RUN


def code_text(codes):
    return f"hyb {codes['hyb']}, ofs {signed(codes['ofs']):+d}, sel {codes['sel']}, post {codes['post']}"


# cases

def figures_text(figures):
    return ", ".join(f"{tap}: {found.mean:.1f} spread {found.spread:.1f}" for tap, found in figures.items())


async def adaptation(bench, model=False):
    """Whether adaptation completed on the logic's own sums, with the tap that they choose in use, and a text.

    With model set, the tap must also be the model's choice on the register value.
    """
    codes = await bench.codes()
    failed = await bench.adapt_failed()
    if bench.sums is None:
        return False, f"adapt_failed {failed}, no sums seen in TAPS", codes
    measured = bench.counts == [4] * 7
    chosen = taps.adapted_tap({tap: total / 4 for tap, total in enumerate(bench.sums)}, codes["post_register"])
    taken, taken_text = frames_taken(bench)
    passed = not failed and measured and taken and codes["post"] == chosen
    text = (f"adapt_failed {failed}, post_taps {codes['post']} on the register value {codes['post_register']}, "
            f"the logic's sums of four figures by tap {bench.sums} with counts {bench.counts} choose {chosen}, "
            f"{taken_text}")
    if model:
        expected = bench.model_tap(codes["post_register"])
        passed = passed and codes["post"] == expected
        text += f", the model's choice {expected} (figures in steps by tap {figures_text(bench.model_figures())})"
    return passed, text, codes


async def case_bringup(bench):
    reached = await bring_up(bench)
    run_word = len(bench.trace)
    if not reached:
        return False, f"no RUN in {run_word} words, state {regs.state_name(bench.trace[-1]['state'])}", {}
    await bench.run(256)
    stayed = all(sample["state"] == regs.RUN for sample in bench.trace[run_word:])
    taps_word = bench.first(regs.TAPS)
    since_taps = bench.stream_errors(taps_word + SETTLE_WORDS, len(bench.trace)) if taps_word is not None else None
    in_run = bench.stream_errors(run_word + SETTLE_WORDS, len(bench.trace))
    adapted, adapted_text, codes = await adaptation(bench, model=True)
    trained, trained_text = await bench.trained_phase()
    clean = since_taps is not None and since_taps[1] == 0 and in_run is not None and in_run[1] == 0
    passed = stayed and clean and adapted and trained
    return passed, (f"RUN at word {run_word} after TAPS from word {taps_word}, {code_text(codes)}, decisions against "
                    f"the far end's stream {stream_text(since_taps)} from TAPS and {stream_text(in_run)} in 256 words "
                    f"of RUN, {adapted_text}, {trained_text}"), codes


def stream_text(found):
    return "not comparable" if found is None else f"{found[1]} amiss at a delay of {found[0]} bits"


async def case_hybrid_range(bench):
    # echo_scale scales the residual after the hybrid, which moves no code's balance, so an echo that
    # no code removes stands for one beyond the hybrid's range
    bench.link.extra_echo_vpp = EXCESS_ECHO_VPP
    await bench.run(BRINGUP_WORDS, until=lambda sample: sample["state"] in (regs.FAIL, regs.RUN))
    state, cause = await bench.status()
    codes = await bench.codes()
    passed = state == regs.FAIL and cause == regs.CAUSES["hybrid_range"] and codes["hyb"] == 31
    return passed, (f"{1e3 * EXCESS_ECHO_VPP:.0f} mVpp of echo that no code removes, state {regs.state_name(state)}, "
                    f"cause {regs.cause_name(cause)}, hyb {codes['hyb']}"), {}


async def case_offset_range(bench):
    bench.link.extra_offset_v = EXCESS_OFFSET_V
    await bench.run(BRINGUP_WORDS, until=lambda sample: sample["state"] in (regs.FAIL, regs.RUN))
    state, cause = await bench.status()
    codes = await bench.codes()
    passed = state == regs.FAIL and cause == regs.CAUSES["offset_range"] and signed(codes["ofs"]) == -31
    return passed, (f"{1e3 * EXCESS_OFFSET_V:.0f} mV of extra offset, state {regs.state_name(state)}, "
                    f"cause {regs.cause_name(cause)}, ofs {signed(codes['ofs']):+d}"), {}


async def case_r1(bench):
    bench.link.extra_offset_v = 0.03
    reached = await bring_up(bench)
    codes = await bench.codes()
    offset_mv = 1e3 * (bench.link.offset_v(codes["ofs"]) + bench.link.extra_offset_v)
    offset_end = bench.first(regs.FORWARD_ON)
    talk = bench.talk_word
    passed = reached and abs(offset_mv) <= 5 and talk is not None and offset_end is not None \
        and offset_end < talk
    return passed, (f"extra offset 30 mV, OFFSET ended at word {offset_end}, far end talked at word {talk}, "
                    f"RUN {'reached' if reached else 'not reached'}, ofs {signed(codes['ofs']):+d}, "
                    f"threshold {offset_mv:+.2f} mV from mid-eye"), {}


async def case_r2(bench):
    bench.link.extra_echo_vpp = 0.005
    reached = await bring_up(bench)
    entered = bench.first(regs.WAIT_BACK)
    left = None
    if entered is not None:
        for index in range(entered, len(bench.trace)):
            if bench.trace[index]["state"] != regs.WAIT_BACK:
                left = index
                break
    talk = bench.talk_word
    passed = reached and entered is not None and left is not None and talk is not None and left > talk
    return passed, (f"5 mVpp residual echo, WAIT_BACK from word {entered} to {left}, far end talked at word {talk}, "
                    f"RUN {'reached' if reached else 'not reached'}"), {}


async def case_r3(bench):
    bench.link.extra_offset_v = EXCESS_OFFSET_V
    await bench.run(BRINGUP_WORDS, until=lambda sample: sample["state"] in (regs.FAIL, regs.RUN))
    state, cause = await bench.status()
    first_cause = regs.cause_name(cause)
    bench.link.extra_offset_v = 0.0
    bench.farend.talk()
    await bench.run(64)
    talking = bench.farend.talking
    resets = bench.farend.resets
    restart = len(bench.trace)
    await bench.write(regs.CONTROL, regs.START | bench.control)
    bench.talk_word = None
    reached = await bring_up(bench)
    silenced = bench.farend.resets - resets
    hybrid = [sample["talking"] for sample in bench.trace[restart:] if sample["state"] == regs.HYBRID]
    quiet = bool(hybrid) and not any(hybrid)
    first_adapted, first_text, _ = await adaptation(bench)
    run_words = len(bench.trace) - restart

    # a restart from RUN adapts again, on the trained codes held so that the far end can talk at once
    held = await bench.codes()
    await bench.write(regs.OVERRIDE, regs.override(hyb=held["hyb"], ofs=held["ofs"]))
    again = len(bench.trace)
    await bench.write(regs.CONTROL, regs.RESTART | bench.control)
    bench.talk_word = None
    await talk_after_link_reset(bench)
    reached_again = await bring_up(bench)
    entries = bench.entries(regs.TAPS)
    second_adapted, second_text, _ = await adaptation(bench)
    adapted_twice = len(entries) == 2 and entries[0] < again < entries[1]
    passed = state == regs.FAIL and cause == regs.CAUSES["offset_range"] and talking and reached \
        and silenced >= 1 and quiet and first_adapted and reached_again and adapted_twice and second_adapted
    return passed, (f"first start ended in {regs.state_name(state)} with cause {first_cause}, far end talking "
                    f"at restart {talking}, far-end resets {silenced}, far end silent through HYBRID {quiet}, "
                    f"RUN {'reached' if reached else 'not reached'} {run_words} words after the restart, {first_text}; "
                    f"after a restart from RUN on the trained codes held, RUN "
                    f"{'reached' if reached_again else 'not reached'}, TAPS entered at words "
                    f"{', '.join(map(str, entries))}, {second_text}"), {}


async def case_s1(bench):
    # ERRORS is cleared in TAPS and read before the PRBS7 ends, whose end adds an error
    await bench.run(BRINGUP_WORDS, until=lambda sample: sample["state"] in (regs.TAPS, regs.RUN, regs.FAIL))
    taps_word = len(bench.trace) - 1
    if bench.trace[-1]["state"] != regs.TAPS or bench.talk_word is None:
        return False, f"no TAPS, state {regs.state_name(bench.trace[-1]['state'])}", {}
    prbs_end = bench.talk_word + bench.farend.training_bits // 4
    await bench.run(SETTLE_WORDS)
    await bench.write(regs.ERRORS, 0)
    if prbs_end - 2 <= len(bench.trace):
        return False, f"TAPS at word {taps_word} leaves no PRBS7 to count before word {prbs_end}", {}
    await bench.run(prbs_end - 2 - len(bench.trace))
    counted = await bench.read(regs.ERRORS) & 0xFFFF
    prbs_errors = prbs7_errors(bench.decisions(taps_word + SETTLE_WORDS, prbs_end))
    reached = await bring_up(bench)
    if not reached:
        return False, "no RUN", {}
    await bench.run(bench.payload_word() + 2 * 4096 // 4 + 64 - len(bench.trace))

    exact, exact_text = exact_payload(bench, 2 * 4096 // 4)
    _, _, received = bench.received_payload()
    ones = int(received.sum())
    zeros = len(received) - ones
    adapted, adapted_text, _ = await adaptation(bench)
    passed = exact and adapted and prbs_errors == 0 and counted == 0 and ones >= 4000 and zeros >= 4000
    return passed, (f"{exact_text}, {zeros} zeros and {ones} ones, PRBS7 errors in TAPS {prbs_errors} in the "
                    f"decisions and {counted} in ERRORS, {adapted_text}"), {}


async def case_payload(bench):
    """A far end that does not report, or a start without adaptation: the payload arrives from its first bit."""
    reached = await bring_up(bench)
    if not reached:
        return False, f"no RUN, state {regs.state_name(bench.trace[-1]['state'])}", {}
    await bench.run(bench.payload_word() + PAYLOAD_WORDS + 16 - len(bench.trace))
    exact, exact_text = exact_payload(bench, PAYLOAD_WORDS)
    codes = await bench.codes()
    failed = await bench.adapt_failed()
    taps_words = sum(1 for sample in bench.trace if sample["state"] == regs.TAPS)
    on_register = codes["post"] == codes["post_register"] == regs.POST_TAPS_RESET
    if bench.adapt:
        states = taps_words > 0 and failed == 1
    else:
        states = taps_words == 0 and failed == 0
    passed = exact and on_register and states
    return passed, (f"CONTROL.adapt {int(bench.adapt)}, far end reporting {bench.farend.reports}, {taps_words} words "
                    f"in TAPS, adapt_failed {failed}, post_taps {codes['post']} on the register value "
                    f"{codes['post_register']}, {exact_text}"), {}


async def case_flipped(bench):
    """Flipped bits in the zeros or in frames that a tap counts: adaptation completes without them."""
    reached = await bring_up(bench)
    if not reached:
        return False, f"no RUN, state {regs.state_name(bench.trace[-1]['state'])}", {}
    adapted, adapted_text, _ = await adaptation(bench)
    framed = [flip for flip in bench.farend.flips if flip >= bench.farend.frame_start(0)]
    labels = [record["label"] for record in bench.boundaries if record["frame"] >= 0 and not record["good"]]
    adapted = adapted and len(labels) == len(framed) and all(label < 7 for label in labels)
    return adapted, (f"flipped stream bits {sorted(bench.farend.flips)}, taps held in TAPS {tap_runs(bench)}, "
                     f"{adapted_text}"), {}


def window_taps(bench, sequence):
    """post_taps of every forward word in the window that frame sequence reports.

    Stream word k of the far end is trace word talk_word + k, and the samples that it gets there are of
    the word before, so the window of a frame is the 16 trace words that end two words before its first.
    """
    first = bench.talk_word + bench.farend.frame_start(sequence) // 4 - FRAME_WORDS - 1
    return [sample["post"] for sample in bench.trace[first:first + FRAME_WORDS]]


def frames_taken(bench):
    """Whether the logic judged, labelled and summed every frame as the far end sent it, and a text.

    A frame is good unless a flipped bit lies in it, and its figure is the one that the far end sent. A
    frame labelled with a tap must report a window sent wholly at that tap, and one left unlabelled a
    window that saw the tap change or that began before the first change in TAPS. Each tap's sum is that
    of the first four good frames labelled with it.
    """
    farend = bench.farend
    spoiled = {sequence for sequence in range(FRAMES)
               if any(0 <= flip - farend.frame_start(sequence) < FRAME_BITS for flip in farend.flips)}
    records = [record for record in bench.boundaries if record["frame"] >= 0]
    misjudged = [record["frame"] for record in records
                 if record["good"] != (record["frame"] not in spoiled)
                 or (record["good"] and record["figure"] != farend.figures.get(record["frame"]))]
    sums, counts = [0] * 7, [0] * 7
    for record in records:
        label = record["label"]
        if record["good"] and label < 7 and counts[label] < 4:
            sums[label] += record["figure"]
            counts[label] += 1
    bad = {record["frame"]: record["label"] for record in records if not record["good"]}
    unmeasured = [record["frame"] for record in records if record["frame"] in farend.unmeasured]

    entry = bench.entries(regs.TAPS)[-1]
    changes = [word for word in range(entry + 1, len(bench.trace))
               if bench.trace[word]["post"] != bench.trace[word - 1]["post"]]
    mislabelled = []
    for record in records:
        held = window_taps(bench, record["frame"])
        start = bench.talk_word + farend.frame_start(record["frame"]) // 4 - FRAME_WORDS - 1
        if record["label"] < 7:
            right = set(held) == {record["label"]}
        else:
            right = len(set(held)) > 1 or not changes or start < changes[0]
        if not right:
            mislabelled.append(record["frame"])
    passed = bool(records) and not misjudged and not unmeasured and not mislabelled and sums == bench.sums \
        and counts == bench.counts
    return passed, (f"{len(records)} frames taken, misjudged {misjudged}, mislabelled {mislabelled}, without samples "
                    f"{unmeasured}, bad frames and their labels {bad}, sums of the far end's figures {sums}")


def tap_runs(bench):
    """(tap, words) of every run of one post_taps value in TAPS."""
    return runs([sample["post"] for sample in bench.trace if sample["state"] == regs.TAPS])


async def case_short_prbs7(bench):
    """The shortest PRBS7 with a long search in WAIT_BACK and a relock in TAPS."""
    reached = await bring_up(bench)
    if not reached:
        return False, f"no RUN, state {regs.state_name(bench.trace[-1]['state'])}", {}
    wait_word = bench.first(regs.WAIT_BACK)
    train_word = bench.first(regs.TRAIN)
    taps_word = bench.first(regs.TAPS)
    prbs_end = bench.talk_word + bench.farend.training_bits // 4
    adapted, adapted_text, _ = await adaptation(bench)
    searched = train_word is not None and train_word - wait_word >= SEARCH_PHASE * 32 \
        and bench.trace[-1]["sel"] == SEARCH_PHASE
    return adapted and searched, (f"PRBS7 of {bench.farend.training_bits} bits "
                                  f"({bench.farend.training_bits // 4} words) from word {bench.talk_word}, "
                                  f"WAIT_BACK from word {wait_word} to {train_word}, TAPS entered "
                                  f"{prbs_end - taps_word} words before the PRBS7's end, sel {bench.trace[-1]['sel']}, "
                                  f"{adapted_text}"), {}


async def case_s2(bench):
    reached = await bring_up(bench)
    if not reached:
        return False, "no RUN", {}
    pattern = 0x0000FFFF
    bench.dut.tx_word.value = pattern
    resets = bench.farend.resets
    await bench.write(regs.CONTROL, regs.PAYLOAD | bench.control)
    start = len(bench.trace)
    await bench.run(1024)
    window = bench.trace[start + SETTLE_WORDS:]
    stream = [bit for sample in window for bit in unpack(sample["forward"], 32)]
    mismatches, _ = repeats(stream, unpack(pattern, 32))
    states = {sample["state"] for sample in window}
    clock = all(sample["en_ck"] for sample in window)
    back = bench.stream_errors(start + SETTLE_WORDS, len(bench.trace))
    passed = mismatches == 0 and states == {regs.RUN} and clock and back is not None and back[1] == 0 \
        and bench.farend.resets == resets and bench.farend.talking
    return passed, (f"{len(window)} words of 16 ones and 16 zeros with {mismatches} bits amiss on d2g, "
                    f"decisions against the far end's stream {stream_text(back)}, far-end resets "
                    f"{bench.farend.resets - resets}, clock on {clock}, "
                    f"states {', '.join(regs.state_name(code) for code in sorted(states))}"), {}


async def case_s3(bench):
    bench.link.extra_offset_v = IDLE_OFFSET_V
    reached = await bring_up(bench)
    if not reached:
        return False, "no RUN", {}
    run_word = len(bench.trace) - 1
    before = await bench.codes()
    adapted, adapted_text, _ = await adaptation(bench)
    away = before["hyb"] != regs.HYB_MID and before["ofs"] != 0 and before["post"] != before["post_register"]
    await bench.write(regs.CONTROL, regs.IDLE | bench.control)
    start = len(bench.trace)
    await bench.run(256)
    idle = bench.trace[start + SETTLE_WORDS:]
    kept = all(sample["en_ck"] and sample["en_bc"] and sample["en_fc"] == 0 and sample["state"] == regs.IDLE_STATE
               for sample in idle)
    idle_errors = bench.stream_errors(start + SETTLE_WORDS, len(bench.trace))
    during = await bench.codes()

    await bench.write(regs.CONTROL, bench.control)
    wake = len(bench.trace) - 2
    await bench.run(256)
    words, single = restage([sample["en_fc"] for sample in bench.trace[wake:wake + 16]])
    after_errors = bench.stream_errors(wake, len(bench.trace))
    after = await bench.codes()
    ports = {tuple(sample[name] for name in ("hyb", "ofs", "sel", "post")) for sample in bench.trace[run_word:]}
    codes_kept = before == during == after and len(ports) == 1
    back_state = bench.trace[-1]["state"]
    clean = idle_errors is not None and idle_errors[1] == 0 and after_errors is not None and after_errors[1] == 0
    passed = away and adapted and kept and codes_kept and clean and words is not None and words <= 8 and single \
        and back_state == regs.RUN
    return passed, (f"{code_text(before)} off their reset values and the register's tap {away}, "
                    f"in IDLE clock and back channel on, tails off {kept}, codes kept {codes_kept}, "
                    f"decisions against the far end's stream {stream_text(idle_errors)} in IDLE and "
                    f"{stream_text(after_errors)} after, all tails on {words} words after leaving, one group a word "
                    f"{single}, state {regs.state_name(back_state)} after, {adapted_text}"), {}


async def case_stuck(bench, level):
    bench.stuck_level = level
    bench.stuck_from_state = regs.WAIT_BACK
    await bench.run(BRINGUP_WORDS + 4096, until=lambda sample: sample["state"] in (regs.FAIL, regs.RUN))
    entered = bench.first(regs.WAIT_BACK)
    failed = bench.first(regs.FAIL)
    state, cause = await bench.status()
    locked = bench.first(regs.TRAIN) is not None or bench.first(regs.RUN) is not None
    waited = None if entered is None or failed is None else failed - entered
    passed = state == regs.FAIL and cause == regs.CAUSES["no_back_channel"] and not locked \
        and waited is not None and abs(waited - regs.WAIT_BACK_TIMEOUT) <= 8
    return passed, (f"decisions stuck at {level} from WAIT_BACK, state {regs.state_name(state)}, "
                    f"cause {regs.cause_name(cause)}, FAIL {waited} words after entering WAIT_BACK, "
                    f"TRAIN or RUN reached {locked}"), {}


async def hold_codes_and_talk(bench, phase=None):
    """Ideal slicer and held codes, with the far end talking from the end of LINK_RESET."""
    bench.ideal = True
    await bench.write(regs.OVERRIDE, regs.override(hyb=HELD_HYB, ofs=HELD_OFS, sel=phase))
    await bench.run(BRINGUP_WORDS, until=lambda sample: sample["state"] > regs.LINK_RESET)
    bench.farend.talk()


async def case_v3(bench):
    await hold_codes_and_talk(bench, phase=0)
    reached = await bring_up(bench)
    if not reached:
        return False, f"no RUN, state {regs.state_name(bench.trace[-1]['state'])}", {}
    results = []
    for phase in range(8):
        await bench.write(regs.OVERRIDE, regs.override(hyb=HELD_HYB, ofs=HELD_OFS, sel=phase))
        await bench.run(CAPTURE_SETTLE_WORDS)
        await bench.write(regs.ERRORS, 0)
        start = len(bench.trace)
        await bench.run(CAPTURE_WORDS)
        stop = len(bench.trace)
        received = [bit for sample in bench.trace[start:stop] for bit in unpack(sample["captured"], 4)]
        alignment = best_alignment(received, bench.decisions(0, stop), 4 * start, range(4 * 4))
        locked = (await bench.read(regs.STATUS) >> regs.BACK_LOCK_SHIFT) & 1
        errors = await bench.read(regs.ERRORS) & 0xFFFF
        results.append((phase, alignment, locked, errors, bench.trace[-1]["sel"]))
    prbs_end = bench.talk_word + bench.farend.training_bits // 4
    inside = len(bench.trace) < prbs_end
    good = [alignment is not None and alignment == (CAPTURE_DELAY_BITS, 0) and locked and errors == 0
            and sel == phase for phase, alignment, locked, errors, sel in results]
    text = "; ".join(f"phase {phase}: " + ("no alignment" if alignment is None else
                                           f"{alignment[0]} bits late, {alignment[1]} amiss")
                     + f", lock {locked}, ERRORS {errors}" for phase, alignment, locked, errors, _ in results)
    return all(good) and inside, (f"ideal slicer, 150 to 190 ps decisions, {CAPTURE_WORDS} words a phase, "
                                  f"inside the PRBS7 {inside}: {text}"), {}


async def case_v6(bench):
    bench.noisy_phases = NOISY_PHASES
    await hold_codes_and_talk(bench)
    reached = await bring_up(bench)
    if not reached:
        return False, f"no RUN, state {regs.state_name(bench.trace[-1]['state'])}", {}
    expected = 0xFF & ~sum(1 << phase for phase in NOISY_PHASES)
    mask = await bench.pass_mask()
    trained, trained_text = await bench.trained_phase()
    fields, _ = await bench.read_back()
    held = fields["hyb"] == HELD_HYB and fields["ofs"] == HELD_OFS
    passed = trained and mask == expected and fields["sel"] == NOISY_CENTRE and held
    return passed, (f"noise at phases {', '.join(map(str, NOISY_PHASES))}, {trained_text}, "
                    f"held hyb {fields['hyb']} and ofs {signed(fields['ofs']):+d}"), {}


async def case_timeout(bench, name):
    state = {"offset": regs.OFFSET, "hybrid": regs.HYBRID, "train": regs.TRAIN}[name]
    words = TIMEOUT_WORDS[name]
    limits = dict(regs.TIMEOUT_RESET, **{name: words})
    await bench.write(regs.TIMEOUT_CAL, regs.timeouts(limits["offset"], limits["hybrid"]))
    await bench.write(regs.TIMEOUT_LINK, regs.timeouts(limits["wait_back"], limits["train"]))
    await bench.run(BRINGUP_WORDS, until=lambda sample: sample["state"] in (regs.FAIL, regs.RUN))
    final, cause = await bench.status()
    failed_in = await bench.fail_state()
    spent = sum(1 for sample in bench.trace if sample["state"] == state)
    expected = regs.CAUSES[f"{name}_timeout"]
    passed = final == regs.FAIL and cause == expected and failed_in == state and spent == words
    return passed, (f"{regs.state_name(state)} time-out of {words} words, state {regs.state_name(final)}, "
                    f"cause {regs.cause_name(cause)}, fail_state {regs.state_name(failed_in)}, "
                    f"{spent} words in {regs.state_name(state)}"), {}


async def case_taps_timeout(bench):
    words = TIMEOUT_WORDS["taps"]
    reached = await bring_up(bench)
    codes = await bench.codes()
    failed = await bench.adapt_failed()
    spent = sum(1 for sample in bench.trace if sample["state"] == regs.TAPS)
    on_register = codes["post"] == codes["post_register"] == regs.POST_TAPS_RESET
    passed = reached and failed == 1 and on_register and spent == words
    return passed, (f"TAPS time-out of {words} words, RUN {'reached' if reached else 'not reached'}, "
                    f"{spent} words in TAPS, adapt_failed {failed}, post_taps {codes['post']} on the register "
                    f"value {codes['post_register']}"), {}


async def case_train(bench):
    reached = await bring_up(bench)
    codes = await bench.codes()
    return reached, f"RUN {'reached' if reached else 'not reached'}, {code_text(codes)}", codes


CASES = {
    "bringup_tt": case_bringup,
    "bringup_ss": case_bringup,
    "bringup_ff": case_bringup,
    "a4_line_6mm": case_bringup,
    "a4_line_18mm": case_bringup,
    "a3_no_reports": case_payload,
    "adapt_off": case_payload,
    "a2_flipped_frames": case_flipped,
    "a2_zero_bit_error": case_flipped,
    "a2_zero_bit_seed": case_flipped,
    "a1_short_prbs7": case_short_prbs7,
    "hybrid_range": case_hybrid_range,
    "offset_range": case_offset_range,
    "r1_silent_then_talking": case_r1,
    "r2_residual_echo": case_r2,
    "r3_restart_after_fail": case_r3,
    "s1_equal_payload": case_s1,
    "s2_forward_payload": case_s2,
    "s3_idle": case_s3,
    "s4_stuck_at_0": lambda bench: case_stuck(bench, 0),
    "s4_stuck_at_1": lambda bench: case_stuck(bench, 1),
    "v3_capture_slots": case_v3,
    "v6_trained_phase": case_v6,
    "v8_offset_timeout": lambda bench: case_timeout(bench, "offset"),
    "v8_hybrid_timeout": lambda bench: case_timeout(bench, "hybrid"),
    "v8_train_timeout": lambda bench: case_timeout(bench, "train"),
    "v8_taps_timeout": case_taps_timeout,
    "train": case_train,
}


def frame_bit(sequence, field, bit=0):
    """Stream bit of one bit of a field of a frame, with the PRBS7 at its default length."""
    return TRAINING_BITS + ZERO_BITS + FRAME_BITS * sequence + FIELDS[field][0] + bit


RANDOM_PAYLOAD = np.random.default_rng(2).integers(0, 2, 4 * PAYLOAD_WORDS).astype(np.uint8)

SETUPS = {
    "s1_equal_payload": {"payload": np.concatenate([np.zeros(4096, np.uint8), np.ones(4096, np.uint8)])},
    "a3_no_reports": {"payload": RANDOM_PAYLOAD, "reports": False, "talk_early": True},
    "adapt_off": {"payload": RANDOM_PAYLOAD, "adapt": False, "talk_early": True},
    "a1_short_prbs7": {"training_bits": 4 * SHORT_PRBS7_WORDS, "talk_early": True,
                       "noisy_phases": tuple(phase for phase in range(8) if phase != SEARCH_PHASE)},
    "a2_flipped_frames": {"flips": (frame_bit(2, "marker", 5), frame_bit(8, "check", 9), frame_bit(15, "figure")),
                          "talk_early": True},
    "a2_zero_bit_error": {"flips": (TRAINING_BITS + 30,), "talk_early": True},
    "a2_zero_bit_seed": {"flips": (TRAINING_BITS + 5,), "talk_early": True},
    "s3_idle": {"writes": ((regs.POST_TAPS, FAR_REGISTER_TAP),)},
    "s2_forward_payload": {"talk_early": True},
    "v3_capture_slots": {"adapt": False},
    "v8_train_timeout": {"talk_early": True},
    "v8_taps_timeout": {"writes": ((regs.TIMEOUT_TAPS, TIMEOUT_WORDS["taps"]),), "talk_early": True},
}

FIGURES = {}


@cocotb.test()
async def cases(dut):
    models = {}
    for entry in json.loads(pathlib.Path(os.environ["NAVDUO_CASES"]).read_text()):
        name = entry["name"]
        result = {"case": name, "passed": False, "codes": {}, "words": 0}

        # a case that raises is a failed case with its error as the text
        try:
            key = json.dumps(entry["link"], sort_keys=True)
            if key not in models:
                models[key] = load_link(entry["link"])
            link = copy.deepcopy(models[key])
            bench = await start(dut, link, entry["seed"], SETUPS.get(name))
            bench.key, bench.template = key, models[key]
            result["echo_lag"] = {"reset": bench.lag_reset, "used": bench.lag, "model": link.echo_lag_ui}
            passed, text, codes = await CASES[name](bench)
            result.update(passed=bool(passed), text=text, codes=codes, words=len(bench.trace))
            if entry.get("trace"):
                write_trace(entry["trace"], bench.trace)
        except Exception as error:
            result["text"] = f"error {type(error).__name__}: {error}"
        pathlib.Path(entry["result"]).write_text(json.dumps(result))
