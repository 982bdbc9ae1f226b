# Pole-zero copies and Cpz on the schematic

The linear estimate of the sizing script puts Cpz at 11.98 times the effective Cf at tt, 27 C, which suggests 12 copies of Mf in Mpz. On the transistor-level schematic the 4000 e- return came out best with fewer copies, so we scanned the copy count N and the Cpz plate around the committed design (N = 10, Cpz 4.5 um square) with the pulse deck. Each case is a copy of the project with one line of channel/channel.spice changed, run at tt, ss and ff, each at -20, 27 and 85 C.

```
scan() {
    copy=$(mktemp -d)
    cp -r benches channel signoff "$copy"
    sed -i "$2" "$copy/channel/channel.spice"
    for corner in tt ss ff; do
        (cd "$copy" && signoff sim signoff/channel.toml pulse --schematic --corner $corner) | grep "^pulse" | sed "s/^pulse/$1/"
    done
}
for copies in 8 9 11 12; do scan "N=$copies" "s/mult=10 m=10/mult=$copies m=$copies/"; done
for plate in 4.4 4.6; do scan "Cpz=$plate" "s/w=4.5 l=4.5/w=$plate l=$plate/"; done
```

## Results

Worst 4000 e- return over the nine points, run from commit 07efddc. The committed case is the sign-off run of that commit.

| N | Cpz plate | Worst return | Where | Best return |
| --- | --- | --- | --- | --- |
| 8 | 4.5 um | 7.92 % | tt, -20 C | 1.48 % |
| 9 | 4.5 um | 3.82 % | tt, -20 C | 0.45 % |
| 10 | 4.4 um | 2.19 % | ff, 85 C | 0.31 % |
| 10 | 4.5 um | 1.64 % | ff, 85 C | 0.26 % |
| 10 | 4.6 um | 2.28 % | tt, -20 C | 0.28 % |
| 11 | 4.5 um | 3.05 % | ff, 85 C | 0.95 % |
| 12 | 4.5 um | 4.40 % | ff, 85 C | 2.96 % |

- Too few copies leave the worst return cold, too many leave it hot, so the temperature dependence of the cancellation sets the best N, and only N = 10 with the 4.5 um plate keeps every point under the 2 % limit.
- At tt, 27 C the 1000 e- gain moves by about 0.7 % for each copy and by 3.6 % between the 4.4 and 4.6 um plates, and the peaking time by at most 6 ns over the whole scan.
- We have not isolated why the schematic wants ten copies where the linear estimate gives twelve.
