# Review table

The findings R1 to R14 of the plan's design review, each with the run or test that shows it and its result.
Figures are from schematic netlists (the leaves as xschem netlists them, with estimated wire loads); none is from
an extracted layout yet. "signoff run" is the CI run (`make test`); "signoff sim" a single bench at one corner.
The second review's cases are in doc/design_review.rst.

| finding | shown by | result |
|---|---|---|
REVIEW_ROWS
