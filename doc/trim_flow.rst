Trim flow
=========

The pump current is trimmed by the reference's 4-bit DAC, which mirrors the core current into the output as B + code units. The code is chosen at each corner on the extracted netlists, and B is fixed after extraction.

Acceptance of a round
---------------------

A round of sizing, layout and extraction is kept only when its extracted trim codes meet both conditions:

- the typical corner lands on code 7 or 8,
- every corner lies from code 2 to code 13, so two codes of margin remain at either end.

The same condition is checked by a project test on the codes that signoff writes into report.json, so a flow that stops on an off-centre range fails CI. Neither the flow nor the test is built yet. Both stand in ``signoff/pending`` (``todo:table:trim`` and ``todo:check:trim_centre``).
