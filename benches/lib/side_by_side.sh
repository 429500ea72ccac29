#!/bin/sh
# Runs each deck as an ngspice process of its own, all at once, each with its log beside it.
for deck in "$@"; do
  ngspice -b "$deck" >"${deck%.cir}.log" 2>&1 &
done
wait
