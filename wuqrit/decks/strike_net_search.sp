* search @ID@: @LABEL@
@ALTERS@
setplot const
let q = @START@
let lo = 0
let hi = 0
let runs = 0
let doublings = 0
let crossed = 0

* Double the charge from the start until the glitch at some receiving pin crosses its threshold
while crossed = 0
  let gain = q * @GAIN@
  alter gstrike gain = $&gain
  tran @STEP@ @STOP@ 0 @STEP@
  let runs = runs + 1
  meas tran vstart find v(@STRUCK@) at=0
  meas tran vpushed @PUSHED@ v(@STRUCK@) from=@DELAY@ to=@STOP@
@START_MEASURES@
  if @NOT_HELD@
    echo "refuse @LABEL@: the struck node starts at $&vstart V, not within @MARGIN@ of the @RAIL@ rail"
    quit 2
  end
@START_CHECKS@
  if @NOT_PUSHED@
    echo "refuse @LABEL@: the strike does not push the struck node toward the other rail (start $&vstart V, extreme $&vpushed V)"
    quit 2
  end
@MEASURES@
  if least < 0
    let crossed = 1
    let hi = q
  else
    if doublings = @DOUBLINGS@
      echo "refuse @LABEL@: no glitch crossed its receiver's threshold up to $&q C"
      quit 3
    end
    let lo = q
    let q = 2 * q
    let doublings = doublings + 1
  end
  destroy all
end

* Bisect the bracket
let step = 0
while step < @BISECTIONS@
  let q = (lo + hi) / 2
  let gain = q * @GAIN@
  alter gstrike gain = $&gain
  tran @STEP@ @STOP@ 0 @STEP@
  let runs = runs + 1
@MEASURES@
  if least < 0
    let hi = q
  else
    let lo = q
  end
  destroy all
  let step = step + 1
end
setplot const
echo "done @ID@"
print lo
print hi
print runs
