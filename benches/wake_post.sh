#!/bin/sh
set -e
measure="python3 python/acarect/measure.py settle"

# releases at +100 mV and at -100 mV
$measure --start 20.005e-6 --name wake_us
$measure --start 120.005e-6 --name wake_neg_us
