# Figures not yet met

One row per figure that the project does not meet yet, with its measured value
and the reason. No release while a row stands.

| figure | bound | measured | reason |
|---|---|---|---|
