#!/bin/sh
set -e
measure="python3 python/acarect/measure.py loop"
folder=${SIGNOFF_DIR:-.}

# main loop at +50, -50, +100, -100, +5 and -5 mV, in the bench's order
index=0
for name in main_pos main_neg main_p100mv main_n100mv main_p5mv main_n5mv; do
  $measure "$folder/loop_main_$index.dat" --name $name
  index=$((index + 1))
done

# sensor loops at 5, 50 and 100 % of full scale, in that order
for index in 0 1 2; do
  $measure "$folder/loop_sensor_p_$index.dat" --name sensor_p
done
for index in 0 1 2; do
  $measure "$folder/loop_sensor_n_$index.dat" --name sensor_n
done

# main loop at +100, +50, -50 and -100 mV with the trim at code 0, then at code 63
for code in 0 63; do
  for index in 0 1 2 3; do
    $measure "$folder/loop_code${code}_$index.dat" --name code$code
  done
done
