# The list of what is not yet met (`unmet.toml`)

One list of everything an issue asks for that the library does not have yet.
It is empty only when every figure is met, every cell and flow built and every
fault caught. `make test` (`tests/test_unmet.py`) keeps it honest, `make unmet`
and `.ci/run` print it, and `make release` is refused while it holds a row.
The code is `link_muller/unmet.py`.

Every row is of one kind. What makes the kind is the key it has, checked in
this order: `fault`, `target` (a figure), `cell`, `flow`. Each kind is
measured, never typed:

| kind | keys | measured by | the row must go when |
|---|---|---|---|
| figure | `name`, `target` (`<op> <number>`), `value`, `unit`, `command`, `source`, `pattern`, `origin`; optionally `cell` or `flow` | the first group of `pattern` in `source`, a committed report that `command` writes | the source meets the target |
| cell | `cell`, `origin` | the library's own cell list, `cells.names()` | the cell is in that list |
| flow | `flow`, `origin` | `flows/<flow>/config.mk` | that file exists |
| fault | `fault`, `test` (`tests/<file>.py::test_<name>`), `origin`; optionally `cell` or `flow` | the test function defined in that file (read with `ast`, not imported) | the test exists, and so does its cell or flow |

A figure row that names a `cell` or `flow` that is not built yet is pending:
its value is `-` and its source is not read (the report may not exist yet).
From the day the cell or flow exists, the source must hold the figure, or the
check says which command to run, and the value must be the source's.

A fault row is done when its test exists because `make test` runs every test:
a green suite means the test passes, so the fault is caught. Whoever writes
the test under another name renames it in the row in the same change. A
fault row that names a cell waits for that cell too, so one test
parametrised over several cells closes each cell's row as that cell arrives.

`make test` fails on a row:

- that disagrees with what it measures (a figure whose value is not its
  source's, a pending figure with a value typed in);
- that is done (a figure met, a cell or flow built, a fault's test written);
- whose source or figure is missing once its cell or flow exists;
- that names no cell, figure, fault or flow.

Each of these rules has a case that passes and one just past it that fails,
on made-up cells, flows and tests (`lm_nocell_1`, `flows/noflow`,
`tests/test_nothing_here.py`).

Beside the list, `tests/test_unmet.py` holds the targets met today (`MET`),
read the same way: each must stay met, or enter the list.
