# Datasheet cases

The datasheets here were written for tests/datasheet.test and tests/gaiter.test. Each holds one shape of the CACE datasheet that gaiter must read, and the tests make the garbled variants of each shape from them. lpf.yaml is the small datasheet of the first tests. Every case gives a description and paths with root `.`, since CACE 2.13 refuses a datasheet without them.

## Reading a datasheet

`gaiter::datasheet::load` has the file read by PyYAML's safe_load, as CACE 2.13 reads it, checks every level against the keys that CACE 2.13 reads or writes there, and checks that the kit is a folder under $PDK_ROOT. A shape it does not know fails with a message that names the file and the key. datasheet-6.1 and the tests after it hold the tree that gaiter reads from each case here against the tree of PyYAML's safe_load, node by node with its Python type. `gaiter::datasheet::parameters` then gives each parameter in datasheet order with its tool, template, variables, conditions and the limits of each figure, and `gaiter::datasheet::table` gives the text that `gaiter read` prints.

A datasheet must give name, description, PDK and paths, which CACE 2.13 requires, and parameters, without which gaiter has nothing to run. Only the keys are required, so an empty description loads, while paths must be a mapping, in which CACE looks for its root. A datasheet without cace_format is read as format 5.2, as CACE 2.13 reads it after a warning, and one whose cace_format has no value fails.

YAML 1.1 reads the unquoted keys on, off, yes and no as booleans and a key such as 1 as a number, so a parameter named on would be true to gaiter and True to CACE. A parameter name or a condition name that PyYAML does not read as text therefore fails with the name as gaiter holds it and a request to quote it. An alias that refers to its own node, as in `a: &a [*a]`, fails with one line that says so.

The figures of a parameter are the ones its spec names. When the spec is empty or absent, the figures are the named variables of its ngspice tool, and each is measured and printed but held to no limit. A variable given as null or - in CACE is a column that is no figure, and gaiter keeps it as -.

## Conditions

The runs of a parameter take every combination of its condition values. A condition gives its values in one of three ways.

| The condition gives | The values are |
|---|---|
| enumerate | the list in its order, with the typical value put first when the list lacks it |
| step | the range from minimum to maximum, with the typical value put first when the range lacks it |
| minimum, typical, maximum | the distinct values among them, in that order |

A linear step adds the stepsize, or 1 when none is given. A logarithmic step multiplies by the stepsize, or by 2 when none is given, and so needs a minimum above zero and a stepsize above 1. Both stop at the maximum and cut the last step short, as CACE does. A step may give at most 1000 values. The source of CACE converts the minimum, maximum and stepsize of a stepped condition to whole numbers, while gaiter steps in real numbers.

A condition is named as CACE names it. CACE matches `([^\[]+)\[([0-9:]+)\]` at the start of a condition's key and, where it matches, keeps only the text before the bracket, so that the entry b[7:0] is the condition b and a bench names it as {b}. A key whose brackets hold anything but digits and colons, as b[x], or that begins with its bracket keeps its whole text. Two entries of one mapping that become one name are one condition, and the later replaces the earlier whole, as in CACE.

Values are those of PyYAML's safe_load, which follows YAML 1.1. An unquoted 0.90 reads as 0.9, 0b101 as 5, 017 as 15 and 0x1F as 31, while 1e-3 without a decimal point stays text, and a quoted value keeps its text. Words such as tt stay words. Numbers compare by value, so 1 and 1.0 are one value. A condition without a typical value counts its first value as typical, and the table marks the typical value with an asterisk.

A parameter's own entry for a condition replaces the values of the default_conditions entry of the same name whole. When it gives no unit or description, those of the default stand, as the source of CACE keeps them.

## Limits

A limit is a number or any, given bare or as `value`. Any, like an absent limit, holds the figure to nothing. gaiter judges a minimum against the least value of the runs and a maximum against the greatest, which are CACE's default calculations, so it accepts `calculation` and `limit` only with those values. A typical value is a target for sizing and is never judged, so `fail: true` on a typical fails to load. A minimum or maximum with `fail: false` is printed in brackets and not judged.

## Shapes

| Case | Shape | Result |
|---|---|---|
| empty_figure.yaml | a figure with only a unit, an empty figure `{}`, and `spec: {}` | loads, with the figures held to no limit |
| flat_spec.yaml | minimum, typical and maximum directly under spec, as before named figures | loads, with the figure named by the one named variable, or by the parameter when there is none |
| string_conditions.yaml | conditions given as words, with enumerate and with minimum, typical and maximum | loads |
| enumerate.yaml | enumerate with the typical inside, outside and absent | loads |
| step.yaml | linear and logarithmic steps, with and without stepsize | loads |
| other_tools.yaml | magic_area, klayout_drc, netgen_lvs and an ngspice tool without a template | loads, with those parameters skipped and the reason given |
| limit_keys.yaml | limits with fail, calculation and limit | loads |
| replace.yaml | parameter conditions narrower and wider than the defaults | loads |
| bus_condition.yaml | a default condition named after a bus, b[7:0], with binary, octal and hexadecimal values, a parameter's own b[3:0], and a condition sel[x] | loads, with the condition b of values 0, 31 and 255, and 7, 0 and 15 for the parameter that gives b[3:0], and sel[x] under its own name |
| number_forms.yaml | numbers quoted and unquoted, in the forms that YAML 1.1 reads as numbers and as text, and units in UTF-8 | loads, each value as PyYAML gives it |
| text_names.yaml | a parameter named "on" and conditions named "yes", "1" and "off", each quoted | loads, with the names as text, and fails with any of them unquoted |
| cace_keys.yaml | every key that CACE 2.13 reads or writes at each level, and a parameter whose status is skip | loads, with the parameter of status skip listed and not run |

Limits directly under spec fail to load when the tool names more than one variable, since the figure is then not known. An unknown key at any level fails to load, and so do enumerate together with minimum, maximum or step, a stepsize without step, and a step whose maximum is below its minimum.
