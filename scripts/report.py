"""The closing part shared by the scripts that write their run's table into doc/."""

from pathlib import Path


def finish(path, lines, misses, all_met):
    """Adds the list of misses, writes the file, prints the misses and returns the exit status."""
    lines += ["Misses", "------", ""]
    lines += [f"- {miss}" for miss in misses] if misses else ["None."]
    Path(path).write_text("\n".join(lines) + "\n")
    print("\n".join(misses) if misses else all_met)
    return 1 if misses else 0
