# Figures not yet met

One row per figure that the project does not meet yet, with its measured value
and the reason. No release while a row stands.

| figure | bound | measured | reason |
|---|---|---|---|
| Yosys `abc -liberty` on the merged library maps a design onto the cell | ABC accepts the library | refused: "Library with only 1 cell classes cannot be used." (tests/test_yosys.py asserts the refusal) | ABC's `read_lib` needs at least 3 cell functions; the library holds one cell until the other five lpflow cells land. Until then the mapping is checked with Yosys `techmap` from the Liberty `function` (tests/test_yosys.py). |
