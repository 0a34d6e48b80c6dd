# made by doc/datasheet.py snapshot
label = "whole .ci/run of commit f5a0e1f, 2026-12-22, fresh clone, empty HOME"
