# Work in progress

Blocks here are not part of the product. No bench of the sign-off run reads them, and the product's
netlists in circuits/ and logic in rtl/ do not depend on them.

| folder | what it is | state |
|---|---|---|
| tdc_column | a TDC of pseudo-differential rings with a full arbiter matrix and six two-sample columns, decoded by counting the races H lost | converts at tt; not adopted (TDC note, "Third design, column form") |
| logic_code_density | a code-density table in the logic that maps the TDC's raw codes about the setpoint to the centres of their widths, with its sequencer state, registers, tests and the model bench's modulation runs from a cold start, as one patch on 82d1cff | 626 tests passed on its own branch; not adopted (model note, design notes) |
| logic_tdc_word18 | the logic side of that TDC's 18-bit word as two patches on the commit before they were written: decoder, 7-bit code with EARLY and LATE flags, TDC_K register, setpoint, model quantiser and their tests | 274 tests passed on its own branch; applies only together with that TDC |

`python3 wip/tdc_column/convert.py tt 0:450:10` converts a sweep of REF-to-DIV intervals in four
decks side by side and prints each word, its code, the largest reversal, the latest conversion end
and the CPU a cycle.
