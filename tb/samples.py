import argparse
import json
import math
import random
import sys

from tb.table import VDD_BOUNDARIES, VDDIO_BOUNDARIES, class_index, comparator_bits, decode_class, read_table

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
VDD_RANGE = (1.62, 1.98)
VDDIO_RANGE = (3.0, 3.6)
TEMP_RANGE = (0.0, 70.0)
SEED = 1

CLOCK_PS = 20000
INTERRUPT_PHASES = ("none", "before_window", "window", "between_strobes", "after_done")

# delay of each interrupt after its marker (release, ring_enable rise, first strobe, done), in ps
INTERRUPT_DELAYS = {1: (1000, 110000), 2: (90000, 1070000), 3: (1000, 235000), 4: (1000, 400000)}

FIELDS = ("count_n", "count_p", "first_bits", "second_bits", "ncode", "pcode", "start_offset_ps", "hold_ps",
          "interrupt", "interrupt_delay_ps", "interrupt_hold_ps", "phase_n_fs", "phase_p_fs")


class RingModel:
    """Ring counts in the 1 us window, bilinear in VDD and temperature for each process."""

    def __init__(self, path):
        with open(path) as handle:
            document = json.load(handle)
        try:
            self.coefficients = {process: {ring: [float(value) for value in document["coefficients"][process][ring]]
                                           for ring in ("count_n", "count_p")} for process in PROCESSES}
        except (KeyError, TypeError, ValueError) as error:
            raise ValueError(f"{path}: no coefficients for every process and ring ({error})") from None
        for process, rings in self.coefficients.items():
            for ring, values in rings.items():
                if len(values) != 4:
                    raise ValueError(f"{path}: {process} {ring} needs 4 coefficients, has {len(values)}")

    def counts(self, process, vdd, temp):
        x = (vdd - 1.8) / 0.18
        y = (temp - 35.0) / 35.0
        terms = (1.0, x, y, x * y)
        return tuple(sum(c * t for c, t in zip(self.coefficients[process][ring], terms))
                     for ring in ("count_n", "count_p"))


class Sample:
    def __init__(self, kind, process, vdd, vddio, temp, count_n, count_p):
        self.kind = kind
        self.process, self.vdd, self.vddio, self.temp = process, vdd, vddio, temp
        self.count_n, self.count_p = int(count_n), int(count_p)
        self.first = comparator_bits(vddio, VDDIO_BOUNDARIES)
        self.second = comparator_bits(vdd, VDD_BOUNDARIES)
        self.interrupt = 0
        self.interrupt_delay_ps = 0
        self.interrupt_hold_ps = 0
        self.ncode = self.pcode = 0

    def expect(self, table):
        vddio_class = decode_class(*self.first)
        vdd_class = decode_class(*self.second)
        self.ncode = table.ncode(self.count_n, vdd_class)
        self.pcode = table.pcode(self.count_n, self.count_p, vddio_class, vdd_class)

    def timing(self, generator):
        """Reset placement and ring phases, none of which may move the codes."""
        self.start_offset_ps = generator.randrange(1000, 2 * CLOCK_PS - 1000)
        self.hold_ps = reset_hold(generator)
        self.phase_n_fs = generator.randrange(period_fs(self.count_n))
        self.phase_p_fs = generator.randrange(period_fs(self.count_p))

    def line(self):
        bits = lambda pair: 2 * pair[0] + pair[1]
        values = (self.count_n, self.count_p, bits(self.first), bits(self.second), self.ncode, self.pcode,
                  self.start_offset_ps, self.hold_ps, self.interrupt, self.interrupt_delay_ps,
                  self.interrupt_hold_ps, self.phase_n_fs, self.phase_p_fs)
        return " ".join(str(value) for value in values)


def period_fs(count):
    return max(1, 10 ** 9 // max(count, 1))


def reset_hold(generator):
    """A fifth of the resets are pulses shorter than one clock cycle."""
    if generator.random() < 0.2:
        return generator.randrange(2000, 15000)
    return generator.randrange(CLOCK_PS, 6 * CLOCK_PS)


def uniform(generator, bounds):
    return generator.uniform(*bounds)


def class_range(boundaries, full, index):
    edges = (full[0],) + tuple(boundaries) + (full[1],)
    return edges[index], edges[index + 1]


def class_ends(boundaries, full):
    """Both ends of every class; a value on a boundary reads above it, so the top end lies 1 mV under."""
    ends = []
    for index in range(3):
        low, high = class_range(boundaries, full, index)
        ends.append(round(low, 3))
        ends.append(round(high, 3) if index == 2 else round(high - 0.001, 3))
    return ends


def random_sample(generator, model, kind="random"):
    process = generator.choice(PROCESSES)
    vdd, vddio, temp = uniform(generator, VDD_RANGE), uniform(generator, VDDIO_RANGE), uniform(generator, TEMP_RANGE)
    count_n, count_p = model.counts(process, vdd, temp)
    return Sample(kind, process, vdd, vddio, temp, round(count_n), round(count_p))


def nearest_point(model, vdd_bounds, target, metric):
    """The model's process, VDD and temperature whose metric comes nearest to target."""
    best = None
    steps = 24
    for process in PROCESSES:
        for i in range(steps + 1):
            vdd = vdd_bounds[0] + (vdd_bounds[1] - vdd_bounds[0] - 0.001) * i / steps
            for j in range(steps + 1):
                temp = TEMP_RANGE[0] + (TEMP_RANGE[1] - TEMP_RANGE[0]) * j / steps
                counts = model.counts(process, vdd, temp)
                distance = abs(metric(*counts) - target)
                if best is None or distance < best[0]:
                    best = (distance, process, vdd, temp, counts)
    return best[1:]


def threshold_samples(generator, model, table):
    """Metrics one under and on every threshold that a count can straddle, from the nearest model point."""
    samples = []
    for vdd_class, row in sorted(table.n_rows.items()):
        vdd_bounds = class_range(VDD_BOUNDARIES, VDD_RANGE, vdd_class)
        for threshold in sorted(set(row)):
            if not 1 <= threshold <= 254:
                continue
            for target in (threshold - 1, threshold):
                process, vdd, temp, (count_n, count_p) = nearest_point(model, vdd_bounds, target, lambda n, p: n)
                vddio = uniform(generator, VDDIO_RANGE)
                samples.append(Sample("threshold_n", process, vdd, vddio, temp, target, round(count_p)))

    for (vddio_class, vdd_class), row in sorted(table.p_rows.items()):
        vdd_bounds = class_range(VDD_BOUNDARIES, VDD_RANGE, vdd_class)
        vddio_bounds = class_range(VDDIO_BOUNDARIES, VDDIO_RANGE, vddio_class)
        for threshold in sorted(set(row)):
            if not 1 <= threshold <= 254:
                continue
            for target in (threshold - 1, threshold):
                process, vdd, temp, (count_n, count_p) = nearest_point(
                    model, vdd_bounds, target, lambda n, p: table.metric(round(n), round(p)))
                count_n, count_p = nudge(table, round(count_n), round(count_p), target)
                vddio = generator.uniform(vddio_bounds[0], vddio_bounds[1] - 0.001)
                samples.append(Sample("threshold_p", process, vdd, vddio, temp, count_n, count_p))
    return samples


def nudge(table, count_n, count_p, target):
    """The counts nearest to the model's whose pull-up metric equals target exactly."""
    options = [(abs(dn) + abs(dp), count_n + dn, count_p + dp)
               for dn in range(-4, 5) for dp in range(-8, 9)
               if table.metric(count_n + dn, count_p + dp) == target]
    if not options:
        raise ValueError(f"no counts near ({count_n}, {count_p}) give the metric {target}")
    return min(options)[1:]


def overrange_samples(generator):
    """Counts outside the rings' range, which reach the saturating counter and the metric's clamps."""
    cases = [(254, 150), (255, 150), (300, 150), (150, 254), (150, 255), (150, 300), (250, 40), (40, 250), (40, 40), (300, 300)]
    samples = []
    for count_n, count_p in cases:
        vdd, vddio = uniform(generator, VDD_RANGE), uniform(generator, VDDIO_RANGE)
        samples.append(Sample("overrange", "tt", vdd, vddio, 25.0, count_n, count_p))
    return samples


def build(table, model, seed=SEED, random_count=240, interrupts_per_phase=8):
    generator = random.Random(seed)
    samples = [random_sample(generator, model) for _ in range(random_count)]

    for vddio in class_ends(VDDIO_BOUNDARIES, VDDIO_RANGE):
        for vdd in class_ends(VDD_BOUNDARIES, VDD_RANGE):
            process, temp = generator.choice(PROCESSES), uniform(generator, TEMP_RANGE)
            count_n, count_p = model.counts(process, vdd, temp)
            samples.append(Sample("class_end", process, vdd, vddio, temp, round(count_n), round(count_p)))

    samples += threshold_samples(generator, model, table)
    samples += overrange_samples(generator)

    # the comparator pair that a correct comparator never gives, on either strobe
    for first, second in [((1, 0), None), (None, (1, 0)), ((1, 0), (1, 0))] * 3:
        sample = random_sample(generator, model, "impossible_pair")
        sample.first = first or sample.first
        sample.second = second or sample.second
        samples.append(sample)

    for phase in range(1, len(INTERRUPT_PHASES)):
        for _ in range(interrupts_per_phase):
            sample = random_sample(generator, model, "reset_" + INTERRUPT_PHASES[phase])
            sample.interrupt = phase
            sample.interrupt_delay_ps = generator.randrange(*INTERRUPT_DELAYS[phase])
            sample.interrupt_hold_ps = reset_hold(generator)
            samples.append(sample)

    for sample in samples:
        sample.expect(table)
        sample.timing(generator)
    return samples


def write(samples, path):
    with open(path, "w") as handle:
        handle.write(f"{len(samples)}\n")
        for sample in samples:
            handle.write(sample.line() + "\n")


def write_listing(samples, path):
    with open(path, "w") as handle:
        handle.write("index,kind,process,vdd,vddio,temp," + ",".join(FIELDS) + "\n")
        for index, sample in enumerate(samples):
            handle.write(f"{index},{sample.kind},{sample.process},{sample.vdd:.4f},{sample.vddio:.4f},{sample.temp:.2f},"
                         + sample.line().replace(" ", ",") + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="controller testbench samples and their expected codes")
    parser.add_argument("output", help="sample file for the testbench")
    parser.add_argument("--listing", help="the same samples with their conditions, as CSV")
    parser.add_argument("--rtl", default="rtl/controller.sv")
    parser.add_argument("--model", default="tb/ring_counts.json")
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)

    samples = build(read_table(arguments.rtl), RingModel(arguments.model), arguments.seed)
    write(samples, arguments.output)
    if arguments.listing:
        write_listing(samples, arguments.listing)
    return 0


if __name__ == "__main__":
    sys.exit(main())
