#!/bin/sh
# a test case that passes: listed as a miss, it must be taken off
exit 0
