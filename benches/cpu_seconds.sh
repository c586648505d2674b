# CPU time of a command bench's children, left as "user system" seconds in its run folder
record_cpu_seconds() {
    local folder=${SIGNOFF_DIR:-.}
    times > "$folder/cpu_times"
    awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, "m"); sub("s", "", part[2]); seconds[i] = part[1] * 60 + part[2] }
        print seconds[1], seconds[2] }' "$folder/cpu_times" > "$folder/cpu_seconds"
}
trap record_cpu_seconds EXIT
