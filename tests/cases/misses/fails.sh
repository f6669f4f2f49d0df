#!/bin/sh
# a test case that fails (the listed miss of the planted tables)
exit 1
