"""Command benches of the Pierce oscillator: ngspice through its shared library, driven from Python,
so that one run per condition can stop, change the drive and go on from its last state."""
