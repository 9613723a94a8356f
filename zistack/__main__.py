"""zistack COMMAND ...   (python -m zistack)

commands:
  grade SUBMISSION.gds [--cell NAME] [--json OUT.json]   score a submitted cell
"""
import sys


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help"):
        print(__doc__.strip())
        return 0 if argv else 2
    cmd, rest = argv[0], argv[1:]
    if cmd == "grade":
        from .grade.cli import main as grade
        return grade(rest)
    print(f"zistack: unknown command {cmd!r}\n{__doc__.strip()}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
