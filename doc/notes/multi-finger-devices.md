# Multi-finger devices

A 4 um nfet_01v8 drawn with nf = 4 gave 6.8 uA/um in the linear region at ff, against 56 uA/um with nf = 1, and a 6 um device with nf = 6 stopped ngspice with a negative mobility.

## Cause

The kit's binned models and ngspice disagree on how nf divides the width. The exact mechanism was not traced.

## Fix

Every device in cells/ uses nf = 1, and a wide device is one wide finger. The layout may split it into fingers and extract them as separate devices.
