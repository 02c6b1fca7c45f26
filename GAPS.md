# GAPS: figures not yet met

No release is cut while this list holds a row. CI prints this file.

| figure | target | measured | why |
|---|---|---|---|

No row for issue 2: every gate of the spine meets its figure (see reports/ and build/summary.json).
