#!/bin/sh
# Stands in for "ngspice -b DECK". It notes its start and end with the name of its folder in
# the file $DIV_FAKE_TRACE, waits the seconds given by a first line "wait S", and prints the
# rest of the deck as its log.
folder=$(basename "$(pwd)")
echo "start $folder" >> "$DIV_FAKE_TRACE"
first=$(head -n 1 "$2")
case "$first" in
    "wait "*)
        sleep "${first#wait }"
        tail -n +2 "$2"
        ;;
    *)
        cat "$2"
        ;;
esac
echo "end $folder" >> "$DIV_FAKE_TRACE"
