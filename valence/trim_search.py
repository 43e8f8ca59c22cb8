"""Production trim on transistors: code gaps of the whole converter at words 8 and 24, 27 C and 1.2 V.

A recorded sweep outside CI (make trimsearch), beside the trimmed bench's search on the model.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import decks, trim, trim_condition


def search(header_text, netlist, folder, extra):
    """Gaps at both words and the chosen word; each word and decision point is its own transient."""
    trim_header = trim_condition.trim_header(header_text)
    plan = trim.plan()
    nominal = trim.threshold_pins(trim.Sample("high", 0.0, 0))
    warm = [0.0] * decks.WARMUP

    def run(job):
        word, point = job
        part = [sample for sample in plan if sample.point == point]
        conversion = decks.Conversion(
            inputs=warm + [sample.vin for sample in part], word=word, extra=extra,
            thresholds=[nominal] * decks.WARMUP + [trim.threshold_pins(sample) for sample in part])
        log = decks.run(conversion.text(trim_header, netlist), folder, f"trim_word{word}_{point}")
        return decks.read_codes(log, len(conversion.inputs))[decks.WARMUP:]

    jobs = [(word, point) for word in trim_condition.TRIM_WORDS for point in trim.POINTS]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))
    measured, gaps_by_word = {}, {}
    for word in trim_condition.TRIM_WORDS:
        word_codes, index = [], {point: 0 for point in trim.POINTS}
        for sample in plan:
            word_codes.append(results[(word, sample.point)][index[sample.point]])
            index[sample.point] += 1
        gaps_by_word[word] = trim.gaps(plan, word_codes)
        measured[word] = (gaps_by_word[word]["high"] + gaps_by_word[word]["low"]) / 2
    return gaps_by_word, trim.choose(measured)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    extra = trim_condition.planted_error(os.environ["SIGNOFF_CORNER"])
    gaps_by_word, result = search(header_text, netlist, folder, extra)
    for word, gaps in gaps_by_word.items():
        print(f"gap_high_word{word}_lsb = {gaps['high']:.3f}")
        print(f"gap_low_word{word}_lsb = {gaps['low']:.3f}")
    print(f"word = {result.word}")
    print(f"gap_per_step_lsb = {result.gap_per_step:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, trim.TrimError, KeyError) as error:
        print(f"trim search: {error}", file=sys.stderr)
        sys.exit(1)
