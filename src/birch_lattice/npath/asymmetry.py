import argparse
import functools
import sys
from pathlib import Path

from birch_lattice.npath import response, spectrum

WAVEFORM = "asymmetry.txt"
COLUMNS = ("time", "v(rf1)", "v(rf2)", "v(bb_ip)")
PATHS = ("v(rf1)", "v(rf2)")


def load(plan_path, folder):
    """Offsets and the response of each path at every tone, from one run. A fault in any input raises."""
    plan = spectrum.read_plan(plan_path)
    waveform = spectrum.read_waveform(Path(folder) / WAVEFORM, plan, COLUMNS)
    return spectrum.tone_responses(plan, waveform, PATHS)


def figure_rules(offsets, responses):
    """(name, routine) for every printed figure; the centres keep their signs."""
    @functools.cache
    def centre(column):
        return response.pole_centre(offsets, responses[column][0])

    return [
        ("df1_mhz", lambda: centre("v(rf1)") / 1e6),
        ("df2_mhz", lambda: centre("v(rf2)") / 1e6),
        ("asymmetry_pct", lambda: response.asymmetry(centre("v(rf1)"), centre("v(rf2)"))),
        ("sideband_suppression_db", lambda: spectrum.sideband_suppression(responses)),
    ]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m birch_lattice.npath.asymmetry",
                                     description="path centres and asymmetry from one run of the asymmetry bench")
    parser.add_argument("plan", help="the bench's plan, build/npath_filter/benches/asymmetry.json")
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    folder = spectrum._setting(parser, options, "folder")
    try:
        offsets, responses = load(options.plan, folder)
    except (OSError, ValueError) as error:
        print(f"asymmetry: {error}", file=sys.stderr)
        return 1
    spectrum.report(spectrum.evaluate(figure_rules(offsets, responses)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
