title line, dropped
.include absent.inc
