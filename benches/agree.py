import argparse
import sys

import figure


def difference_pct(value, reference):
    if reference == 0:
        raise figure.Missing("reference is zero")
    return 100 * abs(value - reference) / abs(reference)


def occurrence(folder, name, index, log):
    """The index-th (from 1) value printed under name, where the run prints it more than once."""
    values = figure.read_all(folder, name, log)
    if len(values) < index:
        raise figure.Missing(f"{folder} gives {name} {len(values)} times, not {index}")
    return values[index - 1]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="one figure of a signoff sim run against another run's")
    parser.add_argument("name")
    parser.add_argument("folder", help="run folder holding post.log")
    parser.add_argument("reference_name")
    parser.add_argument("reference_folder", help="run folder of the second simulation")
    parser.add_argument("--within", type=float, required=True, help="largest difference in percent of the reference")
    parser.add_argument("--occurrence", type=int, default=0,
                        help="take the reference's n-th value (from 1) where it prints several")
    parser.add_argument("--reference-log", default="post.log",
                        help="the reference run's log, run.log for a deck that prints its own figures")
    options = parser.parse_args(arguments)
    try:
        value = figure.read(options.folder, options.name)
        if options.occurrence:
            reference = occurrence(options.reference_folder, options.reference_name, options.occurrence,
                                   options.reference_log)
        else:
            reference = figure.read(options.reference_folder, options.reference_name, options.reference_log)
        difference = difference_pct(value, reference)
    except figure.Missing as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    print(f"{options.name} = {value:.6g} against {options.reference_name} = {reference:.6g}: {difference:.3g} %")
    if not difference <= options.within:
        print(f"agree: {difference:.3g} % is over {options.within:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
