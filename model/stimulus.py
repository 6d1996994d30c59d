"""Sources for the decks: logic-level PWL waveforms, code inputs and the read pattern of the lane."""

from model import measure

UNIT = 625e-12
SKEW = 100e-12
SEED_DQ, SEED_NEAR1, SEED_NEAR2 = 0x7F, 0x15, 0x2A
EDGE = 50e-12
LOGIC_EDGE = 100e-12


class PatternError(ValueError):
    """A read pattern that the gate and divider can't follow."""


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def pwl(name, node, points, high):
    text = " ".join(f"{time:.6e} {level * high:.4g}" for time, level in points)
    return f"V{name} {node} 0 PWL({text})"


def levels_to_points(changes, start_level, edge):
    """PWL points of a logic waveform from (time, level) changes."""
    points, level = [(0.0, start_level)], start_level
    for time, new in changes:
        if new != level:
            points += [(time - edge / 2, level), (time + edge / 2, new)]
            level = new
    return points


def code_sources(codes, vdd):
    """DC sources on the code nets (term_en4 and so on) of the lane testbench."""
    lines = []
    for name, width in (("term_en", 5), ("vref_code", 6), ("dqs_code", 6), ("deskew_code", 5)):
        for bit, value in zip(reversed(range(width)), bits_of(codes[name], width)):
            lines.append(f"V{name}{bit} {name}{bit} 0 {value * vdd}")
    return lines


def driver_sources(driver_code, vdd):
    """The DRAM driver's calibration code on the nets code_pu4 .. code_pd0."""
    lines = []
    for side, code in zip(("pu", "pd"), driver_code):
        for bit, value in zip(reversed(range(5)), bits_of(code, 5)):
            lines.append(f"Vcode_{side}{bit} code_{side}{bit} 0 {value * vdd}")
    return lines


class Pattern:
    """The read sequence: an isolated BL16 burst, an idle gap, then seven seamless BL16 bursts (128 bits)."""

    # The gap is the shortest that lets the arm drop 6 ns after the postamble, the clear pulse and the new arm
    # all fall while the strobe is undriven.
    def __init__(self, lengths=(16, 112), first=6.5e-9, gap_units=23, tail=5e-9):
        stream = measure.prbs7(sum(lengths), SEED_DQ)
        self.bursts, start, used = [], first, 0
        for length in lengths:
            self.bursts.append((start, stream[used:used + length]))
            start, used = start + (length + gap_units) * UNIT, used + length
        self.end = self.bursts[-1][0] + (len(self.bursts[-1][1]) + 3) * UNIT + tail
        self.control()

    def strobe(self):
        """(time, t level, c level) changes: driven low half a tCK, 4 preamble edges, data, postamble."""
        true, complement = [], []
        for start, bits in self.bursts:
            complement.append((start - 5 * UNIT, 1))
            for edge in range(-4, len(bits) + 2):
                level = 1 if edge % 2 == 0 else 0
                true.append((start + edge * UNIT, level))
                complement.append((start + edge * UNIT, 1 - level))
            complement.append((start + (len(bits) + 3) * UNIT, 0))
        return true, complement

    def strobe_launches(self, burst, rising=True):
        """DRAM launch times of the rising (or falling) strobe edges of one burst, preamble and postamble included."""
        start, bits = self.bursts[burst]
        first = -4 if rising else -3
        return [start + edge * UNIT for edge in range(first, len(bits) + 2, 2)]

    def data(self):
        changes = []
        for start, bits in self.bursts:
            changes += [(start + SKEW + index * UNIT, int(bit)) for index, bit in enumerate(bits)]
            changes.append((start + SKEW + len(bits) * UNIT, 0))
        return changes

    def neighbour(self, seed, offset=0.0):
        count = int((self.end - 2e-9) / UNIT)
        return [(2e-9 + offset + index * UNIT, int(bit)) for index, bit in enumerate(measure.prbs7(count, seed))]

    def control(self):
        """(arm changes, clear changes): clear pulse, arm in the idle gap, arm dropped 6 ns after the postamble."""
        arm, clear = [], []
        previous_end = 0.0
        for start, bits in self.bursts:
            clear += [(previous_end + 0.5e-9, 1), (previous_end + 1.5e-9, 0)]
            arm.append((previous_end + 2e-9, 1))
            if previous_end + 2e-9 > start - 5 * UNIT - 1e-9:
                raise PatternError("the idle gap is too short to clear and arm the gate")
            previous_end = start + (len(bits) + 3) * UNIT + 6e-9
            arm.append((previous_end, 0))
        return arm, clear
