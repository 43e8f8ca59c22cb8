"""Stage-by-stage equations of the 1.5-bit pipeline and its correction."""
from dataclasses import dataclass, field

VREF = 0.4
BITS = 8
LSB = 2 * VREF / 2 ** BITS
STAGES = 6


@dataclass
class Stage:
    """One flip-around MDAC: Vres = (1 + Cs/Cf) Vin - (Cs/Cf) D Vref, over (1 + 1/(A beta))."""
    ratio: float = 1.0            # Cs/Cf
    loop_gain: float = float("inf")  # A beta
    threshold_high: float = VREF / 4
    threshold_low: float = -VREF / 4
    swing: float = float("inf")   # differential output clips here

    def decide(self, vin):
        high = vin > self.threshold_high
        low = vin > self.threshold_low
        return int(high), int(low)

    def residue(self, vin, decision):
        high, low = decision
        dac = high + low - 1
        closed_loop = 1.0 / (1.0 + 1.0 / self.loop_gain)
        value = ((1.0 + self.ratio) * vin - self.ratio * dac * VREF) * closed_loop
        return max(-self.swing, min(self.swing, value))


@dataclass
class Pipeline:
    stages: list = field(default_factory=lambda: [Stage() for _ in range(STAGES)])
    flash_thresholds: tuple = (-VREF / 2, 0.0, VREF / 2)

    def decisions(self, vin):
        """Comparator bits of every stage and the flash thermometer, as the logic sees them."""
        bits = []
        value = vin
        for stage in self.stages:
            decision = stage.decide(value)
            bits.append(decision)
            value = stage.residue(value, decision)
        flash = tuple(int(value > threshold) for threshold in self.flash_thresholds)
        return bits, flash

    def convert(self, vin):
        bits, flash = self.decisions(vin)
        return correct(bits, flash)


def correct(bits, flash):
    """Overlapping add of the stage decisions and the flash, clamped to the code range."""
    code = sum((high + low) * 2 ** (BITS - 2 - index) for index, (high, low) in enumerate(bits))
    code += sum(flash)
    return max(0, min(2 ** BITS - 1, code))


def code_centre(code):
    """Differential input at the centre of a code of the ideal converter."""
    return (code - 2 ** (BITS - 1) + 0.5) * LSB


def ideal_code(vin):
    return Pipeline().convert(vin)
