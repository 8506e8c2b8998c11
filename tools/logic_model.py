"""Reference model of the timestamp logic, and the writer of the logic bench's vector files."""

import heapq
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

STAGES = 48
COUNT_BITS = 12
PERIODS_PER_COARSE = 40
WRAP = 163840
HOLD_CYCLES = 64
PIPELINE = 6
ACK_FALL_EDGES = 3
SEED = 20261

# channel and clock timing of the testbench, in ps
TIMING = {
    "clk_period": 2000,
    "clk_first": 750,
    "ref_period": 1000,
    "hit_lead": 1500,
    "therm_settle": 4800,
    "valid_delay": 6000,
    "ack_to_fall": 300,
    "rearm": 500,
    "reset_rearm": 1000,
}
TIMING_ORDER = list(TIMING)
EDGE_GUARD = 50

FATES = ("keep", "drop", "lost")


class ModelError(ValueError):
    pass


# encoder and timestamp

def ones(word):
    return bin(word).count("1")


def encode(word):
    """Fine code and overflow flag of a thermometer word."""
    if not 0 <= word < 1 << STAGES:
        raise ModelError(f"word {word:#x} is wider than {STAGES} bits")
    return ones(word), word == (1 << STAGES) - 1


def binary_to_gray(value):
    return value ^ (value >> 1)


def gray_to_binary(code):
    value = 0
    while code:
        value ^= code
        code >>= 1
    return value


def timestamp(coarse, fine):
    """(40 coarse - fine) mod 163840, in 25 ps units; a negative difference wraps."""
    difference = PERIODS_PER_COARSE * coarse - fine
    return difference + WRAP if difference < 0 else difference


def thermometer(code, flips=()):
    word = (1 << code) - 1
    for bit in flips:
        word ^= 1 << bit
    return word


# handshake

class Word:
    def __init__(self, edge, stop_delay, therm, gray_delay=None, gray_delay_next=None):
        self.edge = edge
        self.stop_delay = stop_delay
        self.therm = therm
        self.gray_delay = gray_delay_at(edge) if gray_delay is None else gray_delay
        self.gray_delay_next = gray_delay_at(edge + 1) if gray_delay_next is None else gray_delay_next
        self.fate = None
        self.read_at = None
        self.acked = False

    @property
    def stop(self):
        return self.edge * TIMING["ref_period"] + self.stop_delay

    @property
    def hit(self):
        return self.stop - TIMING["hit_lead"]

    @property
    def valid(self):
        return self.stop + TIMING["valid_delay"]

    def expected(self):
        coarse = self.edge % (1 << COUNT_BITS)
        fine, overflow = encode(self.therm)
        return timestamp(coarse, fine), fine, coarse, int(overflow)


def gray_delay_at(edge):
    """Clock to output of the count register after reference edge n, 200 to 400 ps."""
    return 200 + (edge * 53) % 201


def clock_edge(index):
    return TIMING["clk_first"] + index * TIMING["clk_period"]


def next_clock_edge(time):
    """Index of the first clk edge after time."""
    return max(0, (time - TIMING["clk_first"]) // TIMING["clk_period"] + 1)


def near_clock_edge(time):
    offset = (time - TIMING["clk_first"]) % TIMING["clk_period"]
    return min(offset, TIMING["clk_period"] - offset) < EDGE_GUARD


def simulate(words, resets, end):
    """Run the logic and the channel to the end time; sets each word's fate, returns the output words and
    the time at which the channel last became armed (None if it is not armed at the end).

    The channel takes a hit only while armed, raises word_valid a fixed time after STOP, drops it when it sees
    ack, and re-arms after ack has fallen or after a reset. The logic is the register transfer of the RTL
    evaluated at clk edges.
    """
    for time in [edge for low, high in resets for edge in (low, high)] + [w.valid for w in words]:
        if near_clock_edge(time):
            raise ModelError(f"an edge at {time} ps is within {EDGE_GUARD} ps of a clk edge")

    events = []
    order = 0

    def post(time, kind, data=None):
        nonlocal order
        heapq.heappush(events, (time, order, kind, data))
        order += 1

    for low, high in resets:
        post(low, "reset_low")
        post(high, "reset_high")
    for word in words:
        post(word.hit, "hit", word)
    for index in range(next_clock_edge(end)):
        post(clock_edge(index), "clk")

    generation = 0
    reset_low = False
    armed = False
    word_valid = False
    flight = None
    meta = sync = ack = ready = False
    hold = 0
    pipeline = []
    outputs = []
    clk_index = 0
    armed_at = None

    while events:
        time, _, kind, data = heapq.heappop(events)
        if time > end:
            break

        if kind == "reset_low":
            generation += 1
            reset_low = True
            armed = word_valid = False
            armed_at = None
            flight = None
            meta = sync = ack = ready = False
            hold = 0
            pipeline = []
        elif kind == "reset_high":
            reset_low = False
            post(time + TIMING["reset_rearm"], "rearm", generation)
        elif kind == "rearm":
            if data == generation:
                armed = True
                armed_at = time
        elif kind == "hit":
            if not armed:
                raise ModelError(f"the hit at {time} ps finds the channel not armed")
            armed = False
            armed_at = None
            flight = data
            data.fate = "lost"
            post(data.valid, "valid_rise", (generation, data))
        elif kind == "valid_rise":
            if data[0] == generation:
                word_valid = True
        elif kind == "valid_fall":
            if data == generation:
                word_valid = False
        elif kind == "clk":
            clk_index += 1
            if reset_low:
                continue
            read = sync and not ack
            ack_fall = ack and not sync
            meta, sync = word_valid, meta
            if read:
                ack = True
                flight.read_at = time
                flight.acked = True
                flight.fate = "drop"
                pipeline.append((clk_index + PIPELINE, flight, ready))
                post(time + TIMING["ack_to_fall"], "valid_fall", generation)
            elif ack_fall:
                ack = False
                post(time + TIMING["rearm"], "rearm", generation)
            if not ready:
                hold += 1
                ready = hold == HOLD_CYCLES
            while pipeline and pipeline[0][0] == clk_index:
                _, word, keep = pipeline.pop(0)
                if keep:
                    word.fate = "keep"
                    outputs.append(word)
    return outputs, armed_at


# vector files

def format_word(word):
    stamp, fine, coarse, overflow = word.expected()
    return (f"word {word.edge} {word.stop_delay} {word.gray_delay} {word.gray_delay_next} "
            f"{word.therm:012x} {word.fate} {stamp} {fine} {coarse} {overflow}")


def write_vectors(path, words, resets, end, title):
    simulate(words, resets, end)
    lines = [f"# generated by tools/logic_model.py ({title}, seed {SEED}); do not edit",
             "timing " + " ".join(str(TIMING[name]) for name in TIMING_ORDER),
             f"hold {HOLD_CYCLES}"]
    entries = [(low, f"reset {low} {high}") for low, high in resets]
    entries += [(word.hit, format_word(word)) for word in words]
    lines += [text for _, text in sorted(entries)]
    lines.append(f"end {end}")
    path.write_text("\n".join(lines) + "\n")


def read_vectors(path):
    """Timing, resets, words (with fate and expected outputs) and end time of a vector file."""
    timing, resets, words, end = None, [], [], None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "timing" and len(fields) == 1 + len(TIMING_ORDER):
                timing = dict(zip(TIMING_ORDER, map(int, fields[1:])))
            elif fields[0] == "hold" and len(fields) == 2 and int(fields[1]) == HOLD_CYCLES:
                pass
            elif fields[0] == "reset" and len(fields) == 3:
                resets.append((int(fields[1]), int(fields[2])))
            elif fields[0] == "word" and len(fields) == 11 and fields[6] in FATES:
                edge, stop_delay, delay, delay_next = map(int, fields[1:5])
                word = Word(edge, stop_delay, int(fields[5], 16), delay, delay_next)
                word.fate = fields[6]
                words.append((word, tuple(map(int, fields[7:11]))))
            elif fields[0] == "end" and len(fields) == 2:
                end = int(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"{path}:{number}: cannot read '{line}'") from None
    if timing is None or end is None or not words:
        raise ModelError(f"{path}: no timing, end or word line")
    return timing, resets, words, end


class Schedule:
    """Words placed on reference edges, each after the channel has re-armed from the one before."""

    def __init__(self, generator):
        self.random = generator
        self.words = []
        self.resets = []

    def rearmed(self):
        """Earliest time at which the channel is armed again, from a fresh simulation."""
        _, armed_at = simulate(self.words, self.resets, self.latest() + 40000)
        if armed_at is None:
            raise ModelError("the channel does not re-arm after the last word")
        return armed_at

    def latest(self):
        times = [high for _, high in self.resets] + [word.valid for word in self.words]
        return max(times) if times else 0

    def stop_delay(self):
        return self.random.randrange(500, 1101, 10)

    def add(self, therm, edge=None, after=0, stop_delay=None, gray_delay=None, gray_delay_next=None):
        """Place a word on the given edge, or on the first edge after re-arm plus after (ps)."""
        earliest = self.rearmed() + 50
        for _ in range(200):
            delay = self.stop_delay() if stop_delay is None else stop_delay
            if edge is None:
                first = -(-(earliest + after + TIMING["hit_lead"] - delay) // TIMING["ref_period"])
            else:
                first = edge
            word = Word(first, delay, therm, gray_delay, gray_delay_next)
            if word.hit < earliest:
                raise ModelError(f"edge {first} comes before the channel has re-armed")
            if not near_clock_edge(word.valid):
                self.words.append(word)
                return word
            if stop_delay is not None:
                stop_delay += 10
        raise ModelError("no stop delay keeps word_valid away from the clk edges")

    def reset(self, low, width=10000):
        high = low + width
        while near_clock_edge(high) or near_clock_edge(low):
            high += 100
            low += 100
        self.resets.append((low, high))
        return high

    def reset_after_hold(self, low):
        """Reset, and return the time after which words are kept again."""
        high = self.reset(low)
        return high + (HOLD_CYCLES + 2) * TIMING["clk_period"]


def random_word(generator):
    code = generator.randrange(0, STAGES + 1)
    kind = generator.random()
    if kind < 0.5 or code in (0, STAGES):
        return thermometer(code)
    if kind < 0.75:
        return thermometer(code, (code - 1, code))
    if kind < 0.9 and 2 <= code <= STAGES - 2:
        return thermometer(code, (code - 2, code - 1, code, code + 1))
    far = generator.choice([bit for bit in range(STAGES) if abs(bit - code) > 4] or [0])
    return thermometer(code, (far,))


def word_cases():
    generator = random.Random(SEED)
    plan = Schedule(generator)
    plan.reset(0, 3300)
    released = plan.resets[-1][1]
    hold_end = released + HOLD_CYCLES * TIMING["clk_period"]

    # words in the ready hold
    for edge in (20, 55, 90):
        plan.add(random_word(generator), edge=edge)

    # the last read of the hold: word_valid three clk edges before the 64th edge after release
    last_hold_read = clock_edge(next_clock_edge(released) + HOLD_CYCLES - 1)
    valid_at = last_hold_read - 2 * TIMING["clk_period"] - 1000
    edge = round((valid_at - TIMING["valid_delay"] - 800) / TIMING["ref_period"])
    plan.add(thermometer(17), edge=edge, stop_delay=800)

    # first kept read, after a second reset
    start = plan.latest() + 8000
    plan.reset(start)
    released = plan.resets[-1][1]
    first_kept_read = clock_edge(next_clock_edge(released) + HOLD_CYCLES)
    valid_at = first_kept_read - 2 * TIMING["clk_period"] - 1000
    edge = round((valid_at - TIMING["valid_delay"] - 800) / TIMING["ref_period"])
    plan.add(thermometer(23), edge=edge, stop_delay=800)

    # stop_out at both ends of its window against the count's slowest and fastest change
    for code in (5, 30):
        plan.add(thermometer(code), stop_delay=500, gray_delay=400, after=3000)
        plan.add(thermometer(code + 7), stop_delay=1100, gray_delay_next=200, after=3000)

    # bubbles
    directed = [
        thermometer(20, (19, 20)),
        thermometer(20, (18, 19, 20, 21)),
        thermometer(1, (0, 1)),
        thermometer(46, (44, 45, 46, 47)),
        thermometer(30, (5,)),
        thermometer(12, (40,)),
        thermometer(0),
        thermometer(STAGES),
        thermometer(STAGES, (47,)),
        thermometer(STAGES - 1, (45, 46, 47)),
        thermometer(1),
    ]
    for therm in directed:
        plan.add(therm, after=generator.randrange(0, 20000))

    # back to back
    for _ in range(6):
        plan.add(random_word(generator))

    # random words
    for _ in range(150):
        plan.add(random_word(generator), after=generator.randrange(0, 30000))

    # counts 4094 and 4095 and the wrap of the timestamp
    period = 1 << COUNT_BITS
    for count, therm in [
        (4094, thermometer(10)),
        (4095, thermometer(0)),
        (0, thermometer(1)),
        (1, thermometer(43)),
        (1, thermometer(40)),
        (0, thermometer(0)),
        (4095, thermometer(STAGES)),
        (1, thermometer(41, (39, 40))),
    ]:
        for _ in range(3):
            plan.add(random_word(generator), after=generator.randrange(200000, 900000))
        target = (plan.words[-1].edge + 100 - count) // period * period + period + count
        plan.add(therm, edge=target)

    # back to back after the wrap
    for _ in range(4):
        plan.add(random_word(generator))

    end = plan.latest() + 30000
    return plan, end


def reset_cases():
    generator = random.Random(SEED + 1)
    plan = Schedule(generator)
    plan.reset(0, 3300)
    kept_from = plan.resets[-1][1] + (HOLD_CYCLES + 2) * TIMING["clk_period"]

    # reset in each handshake state: converting, word_valid before the read, ack with word_valid,
    # ack after word_valid has fallen, the re-arm after ack has fallen (the encode still in flight),
    # and just after the output
    ack_fall = ACK_FALL_EDGES * TIMING["clk_period"]
    offsets = {
        "converting": lambda w: w.stop + 2000,
        "synchronising": lambda w: w.valid + 1500,
        "ack_and_valid": lambda w: w.read_at + 150,
        "ack_after_valid": lambda w: w.read_at + 2400,
        "rearming": lambda w: w.read_at + ack_fall + 250,
        "after_output": lambda w: w.read_at + PIPELINE * TIMING["clk_period"] + 250,
    }
    for name, moment in offsets.items():
        word = plan.add(random_word(generator), after=max(0, kept_from - plan.rearmed()))
        plan.rearmed()
        if word.read_at is None:
            raise ModelError(f"case {name}: the word was not read")
        kept_from = plan.reset_after_hold(moment(word))
        plan.add(random_word(generator), after=max(0, kept_from - plan.rearmed()))

    # a word in the hold after a reset, reset again one ns after its read
    plan.reset(plan.rearmed() + 5000)
    word = plan.add(thermometer(9), after=20000)
    plan.rearmed()
    kept_from = plan.reset_after_hold(word.read_at + 1000)
    plan.add(thermometer(33), after=max(0, kept_from - plan.rearmed()))

    end = plan.latest() + 30000
    return plan, end


def write_all(folder=CASES):
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in (("logic_words", word_cases), ("logic_resets", reset_cases)):
        plan, end = build()
        write_vectors(folder / f"{name}.txt", plan.words, plan.resets, end, name.replace("_", " "))
        fates = [word.fate for word in plan.words]
        print(f"{name}: {len(fates)} words, " + ", ".join(f"{fate} {fates.count(fate)}" for fate in FATES))


if __name__ == "__main__":
    try:
        write_all()
    except ModelError as error:
        sys.exit(f"logic_model: {error}")
