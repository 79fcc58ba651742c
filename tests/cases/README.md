The waveform files in this folder are written by tests/measure.test each time it runs, and are committed as it leaves them.
