# Figures not yet met

One row per figure that does not yet meet its target. CI prints this file on every run;
no release is cut while it holds a row.

| figure | target | measured | why |
|---|---|---|---|
