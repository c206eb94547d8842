#!/bin/sh
set -e
measure="python3 python/acarect/measure.py settle"

# releases at +100 mV and at -100 mV after 20 us of power-down, and at +100 mV after 2 us
$measure --start 20.005e-6 --name wake_us
$measure --start 120.005e-6 --name wake_neg_us
$measure --start 172.005e-6 --final-after 39.5e-6 --name wake_us
