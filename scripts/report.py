"""The closing part shared by the scripts that write their run's table into doc/."""

from pathlib import Path


def write_with_misses(path, lines, misses, heading="Misses"):
    """Adds the list of misses under its heading and writes the file."""
    lines += [heading, "-" * len(heading), ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["None."]
    Path(path).write_text("\n".join(lines) + "\n")


def finish(path, lines, misses, all_met):
    """Writes the file with its misses, prints the misses and returns the exit status."""
    write_with_misses(path, lines, misses)
    print("\n".join(misses) if misses else all_met)
    return 1 if misses else 0


def command_line(argv, target, script):
    """The make target, or the script's own command line when it was given a run folder."""
    return target if len(argv) < 2 else " ".join(["python3", script, *argv[1:]])
