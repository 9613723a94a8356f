"""The lab grader: score a submitted cell against its reference.

    zistack grade SUBMISSION.gds [--cell NAME] [--json OUT.json]
    python -m zistack.grade SUBMISSION.gds ...

Checks are an ordered list of small named checks (zistack.grade.checks), each of which says
why it failed. Limits and points live in labs/labN/limits.toml (the handout shows them).
Exit 0 when every required check passes, 1 when one fails, 2 on bad input.
"""
