# cml2cmos: cross-coupled stage latched at ss and -40 C

## What was seen

A hand run of the converter and mmd (schematic, ss, 1.71 V, -40 C, 0.2 V swing on each input) gave no clock at all. The converter drew 32 uA, and bp and bn sat at the rails.

## Cause

At 1.71 V and -40 C on the ss corner the self-biased first stage sits close to threshold and gives a gain of only 1.6 at 1.2 GHz. Its 0.3 V swing could not overturn the cross-coupled pair on the second stage, which had latched during start-up.

## Fix

The cross-coupled pair was removed and a third trip-point stage was added on each side. Every stage ahead of the drivers now sits at the same trip point, so the duty cycle still holds. The same run then gave a full-swing clk with 0.38 mA in the converter.
