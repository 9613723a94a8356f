# Graded submissions

Each `*.py` here is a submission the project writes itself: a klayout.db script that draws a
GDS (never a committed GDS) plus the outcome the grader must give it. A module defines
`CASES`, a list of `Case(name, cell, make, expect)` (see `zistack/grade/cases.py`):

- `make(out: Path)` writes the submission's GDS to `out`;
- `expect` says what the grader must answer: `passed` (True/False), `fails` (the checks that
  must fail — every other check must pass or be not run), and for passing cases `score`
  (exact) or `score_below`.

`make grade-cases` draws and grades every case in parallel into `build/grade/cases/`;
`tests/test_grade_cases.py` compares each result with its expectation.
