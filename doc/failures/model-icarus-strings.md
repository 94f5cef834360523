# Parameter reader misread under Icarus

The first build of the model's parameter reader stopped on the typical file with "key osc_band_hz takes 1
values" and, once that was worked round, with "unknown key ef_hz". Icarus 13 matched a `case` on a string
against a label of another length as if it were the first label, and in the tokenizer a byte compared
with a one-character string literal gave a result one loop pass late, so the first character of each line
was lost. Its `$isunknown` of a concatenation also returned 1 with every bit known, which set off the
unknown-input check on every divider edge of the first step run.

Fix: the reader and the bench select keys and cases with `if` and `==` on strings, the tokenizer compares
character codes, and the unknown-input check reduces the concatenation with `^` and tests for x.
