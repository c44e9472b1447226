import copy
import json
import os
import pathlib

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge

from navduo.logicbench import registers as regs
from navduo.logicbench.checks import best_alignment, prbs7_errors, repeats, restage, run_centre
from navduo.logicbench.farend import FarEnd, PREAMBLE_BITS, TRAINING_BITS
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

TIMEOUT_WORDS = {"offset": 64, "hybrid": 128, "train": 100}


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

        # the phase that phmux selects for this word, not the port's value,
        # which reaches the link model a word late
        if self.ideal:
            decisions = list(back) if back is not None else [0] * 4
        else:
            decisions = self.link.word(sample["hyb"], sample["ofs"], int(dut.phase_next.value), forward, back)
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
        self.trace.append(sample)
        return sample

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
        return LinkModel.load(spec["corner"])
    return LinkModel.from_params(spec["params"])


async def start(dut, link, seed, payload=None):
    link.reset(seed)
    dut.decision_seed.value = seed
    bench = Bench(dut, link, FarEnd(payload), seed)
    await bench.reset()
    lag = round(link.echo_lag_ui) + BENCH_LATENCY_UI
    if not 0 <= lag <= regs.ECHO_LAG_MASK:
        raise ValueError(f"an echo lag of {lag} UI does not fit ECHO_LAG")
    bench.lag_reset = await bench.read(regs.ECHO_LAG) & regs.ECHO_LAG_MASK
    bench.lag = lag
    if lag != bench.lag_reset:
        await bench.write(regs.ECHO_LAG, lag)
    await bench.write(regs.CONTROL, regs.START)
    return bench


async def bring_up(bench, limit=BRINGUP_WORDS):
    await bench.run(limit, until=lambda sample: sample["state"] in (regs.RUN, regs.FAIL))
    return bench.trace[-1]["state"] == regs.RUN


def code_text(codes):
    return f"hyb {codes['hyb']}, ofs {signed(codes['ofs']):+d}, sel {codes['sel']}, post {codes['post']}"


# cases

async def case_bringup(bench):
    reached = await bring_up(bench)
    run_word = len(bench.trace)
    if not reached:
        return False, f"no RUN in {run_word} words, state {regs.state_name(bench.trace[-1]['state'])}", {}
    await bench.run(256)
    stayed = all(sample["state"] == regs.RUN for sample in bench.trace[run_word:])
    errors = prbs7_errors(bench.decisions(run_word + SETTLE_WORDS, len(bench.trace)))
    codes = await bench.codes()
    trained, trained_text = await bench.trained_phase()
    passed = stayed and errors == 0 and trained
    text = f"RUN at word {run_word}, {code_text(codes)}, PRBS7 errors {errors} in 256 words, {trained_text}"
    return passed, text, codes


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
    await bench.write(regs.CONTROL, regs.START)
    bench.talk_word = None
    reached = await bring_up(bench)
    silenced = bench.farend.resets - resets
    hybrid = [sample["talking"] for sample in bench.trace[restart:] if sample["state"] == regs.HYBRID]
    quiet = bool(hybrid) and not any(hybrid)
    passed = state == regs.FAIL and cause == regs.CAUSES["offset_range"] and talking and reached \
        and silenced >= 1 and quiet
    return passed, (f"first start ended in {regs.state_name(state)} with cause {first_cause}, far end talking "
                    f"at restart {talking}, far-end resets {silenced}, far end silent through HYBRID {quiet}, "
                    f"RUN {'reached' if reached else 'not reached'} {len(bench.trace) - restart} words after "
                    f"the restart"), {}


async def case_s1(bench):
    reached = await bring_up(bench)
    if not reached or bench.talk_word is None:
        return False, "no RUN", {}
    run_word = len(bench.trace)
    payload_word = bench.talk_word + TRAINING_BITS // 4
    await bench.write(regs.ERRORS, 0)
    await bench.run(payload_word - 2 - len(bench.trace))
    counted = await bench.read(regs.ERRORS) & 0xFFFF
    prbs_errors = prbs7_errors(bench.decisions(run_word + SETTLE_WORDS, payload_word))
    await bench.run(payload_word + (PREAMBLE_BITS + 2 * 4096) // 4 + 64 - len(bench.trace))

    # descrambled bits against the far end's payload
    valid = [index for index, sample in enumerate(bench.trace) if sample["rx_valid"]]
    if not valid:
        return False, f"PRBS7 errors {prbs_errors} before the payload, rx_valid never asserted", {}
    first_valid = valid[0]
    held = len(valid) == len(bench.trace) - first_valid
    received = np.array([bit for sample in bench.trace[first_valid:] for bit in unpack(sample["rx_word"], 4)])
    first_sent, sent = bench.farend.payload_sent()
    best = best_alignment(received, sent, 4 * (first_valid - payload_word) - first_sent, range(257))
    if best is None:
        return False, "no alignment of the received payload", {}
    ones = int(received.sum())
    zeros = len(received) - ones
    passed = held and best[1] == 0 and prbs_errors == 0 and counted == 0 and ones >= 4000 and zeros >= 4000
    return passed, (f"rx_valid from word {first_valid - payload_word} of the payload, held {held}, "
                    f"{len(received)} bits ({zeros} zeros, {ones} ones), {best[1]} mismatches at a delay of "
                    f"{best[0]} bits, PRBS7 errors before the payload {prbs_errors} in the decisions "
                    f"and {counted} in ERRORS"), {}


async def case_s2(bench):
    reached = await bring_up(bench)
    if not reached:
        return False, "no RUN", {}
    pattern = 0x0000FFFF
    bench.dut.tx_word.value = pattern
    resets = bench.farend.resets
    await bench.write(regs.CONTROL, regs.PAYLOAD)
    start = len(bench.trace)
    await bench.run(1024)
    window = bench.trace[start + SETTLE_WORDS:]
    stream = [bit for sample in window for bit in unpack(sample["forward"], 32)]
    mismatches, _ = repeats(stream, unpack(pattern, 32))
    states = {sample["state"] for sample in window}
    clock = all(sample["en_ck"] for sample in window)
    errors = prbs7_errors(bench.decisions(start + SETTLE_WORDS, len(bench.trace)))
    passed = mismatches == 0 and states == {regs.RUN} and clock and errors == 0 \
        and bench.farend.resets == resets and bench.farend.talking
    return passed, (f"{len(window)} words of 16 ones and 16 zeros with {mismatches} bits amiss on d2g, "
                    f"PRBS7 errors {errors}, far-end resets {bench.farend.resets - resets}, clock on {clock}, "
                    f"states {', '.join(regs.state_name(code) for code in sorted(states))}"), {}


async def case_s3(bench):
    bench.link.extra_offset_v = IDLE_OFFSET_V
    reached = await bring_up(bench)
    if not reached:
        return False, "no RUN", {}
    run_word = len(bench.trace) - 1
    before = await bench.codes()
    away = before["hyb"] != regs.HYB_MID and before["ofs"] != 0
    await bench.write(regs.CONTROL, regs.IDLE)
    start = len(bench.trace)
    await bench.run(256)
    idle = bench.trace[start + SETTLE_WORDS:]
    kept = all(sample["en_ck"] and sample["en_bc"] and sample["en_fc"] == 0 and sample["state"] == regs.IDLE_STATE
               for sample in idle)
    idle_errors = prbs7_errors(bench.decisions(start + SETTLE_WORDS, len(bench.trace)))
    during = await bench.codes()

    await bench.write(regs.CONTROL, 0)
    wake = len(bench.trace) - 2
    await bench.run(256)
    words, single = restage([sample["en_fc"] for sample in bench.trace[wake:wake + 16]])
    after_errors = prbs7_errors(bench.decisions(wake, len(bench.trace)))
    after = await bench.codes()
    ports = {tuple(sample[name] for name in ("hyb", "ofs", "sel", "post")) for sample in bench.trace[run_word:]}
    codes_kept = before == during == after and len(ports) == 1
    back_state = bench.trace[-1]["state"]
    passed = away and kept and codes_kept and idle_errors == 0 and words is not None and words <= 8 and single \
        and after_errors == 0 and back_state == regs.RUN
    return passed, (f"{code_text(before)} off their reset values {away}, "
                    f"in IDLE clock and back channel on, tails off {kept}, codes kept {codes_kept}, "
                    f"PRBS7 errors {idle_errors} in IDLE and {after_errors} after, all tails on {words} words "
                    f"after leaving, one group a word {single}, state {regs.state_name(back_state)} after"), {}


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
    good = [alignment is not None and alignment == (CAPTURE_DELAY_BITS, 0) and locked and errors == 0
            and sel == phase for phase, alignment, locked, errors, sel in results]
    text = "; ".join(f"phase {phase}: " + ("no alignment" if alignment is None else
                                           f"{alignment[0]} bits late, {alignment[1]} amiss")
                     + f", lock {locked}, ERRORS {errors}" for phase, alignment, locked, errors, _ in results)
    return all(good), f"ideal slicer, 150 to 190 ps decisions, {CAPTURE_WORDS} words a phase: {text}", {}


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


async def case_train(bench):
    reached = await bring_up(bench)
    codes = await bench.codes()
    return reached, f"RUN {'reached' if reached else 'not reached'}, {code_text(codes)}", codes


CASES = {
    "bringup_tt": case_bringup,
    "bringup_ss": case_bringup,
    "bringup_ff": case_bringup,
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
    "train": case_train,
}

PAYLOADS = {
    "s1_equal_payload": np.concatenate([np.zeros(4096, np.uint8), np.ones(4096, np.uint8)]),
}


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
            bench = await start(dut, link, entry["seed"], PAYLOADS.get(name))
            result["echo_lag"] = {"reset": bench.lag_reset, "used": bench.lag, "model": link.echo_lag_ui}
            passed, text, codes = await CASES[name](bench)
            result.update(passed=bool(passed), text=text, codes=codes, words=len(bench.trace))
            if entry.get("trace"):
                write_trace(entry["trace"], bench.trace)
        except Exception as error:
            result["text"] = f"error {type(error).__name__}: {error}"
        pathlib.Path(entry["result"]).write_text(json.dumps(result))
