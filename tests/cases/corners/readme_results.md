| row | limit | worst | corner | from |
|---|---|---|---|---|
| margin_0 | at least 250 mV | 510.9 mV, all 50 samples finished | fs_cold | extracted array |
| margin_1 | at least 250 mV | pending | | extracted array |
