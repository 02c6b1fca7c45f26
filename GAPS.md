# GAPS: figures not yet met

No release is cut while this list holds a row.

| figure | target | measured | why |
|---|---|---|---|
