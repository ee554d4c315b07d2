# Design review results

Each finding of the plan's review, with the test or run that covers it and what that run printed.
The findings themselves and their fixes are in the design review table (Design review, first and
second review). Figures come from the schematics with estimated wire loads.

REVIEW_TABLE
