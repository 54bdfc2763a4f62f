// Text helpers for the model's parameter and input files.
`timescale 1ns / 1ps

package frisar_text;

  typedef string words_t[$];

  function automatic bit is_space(byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Line without its comment, split at white space
  function automatic words_t split(string line);
    words_t words;
    string  word = "";
    byte    character;
    for (int i = 0; i < line.len(); i++) begin
      character = line.getc(i);
      if (character == "#")
        break;
      if (is_space(character)) begin
        if (word.len() > 0)
          words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(character)};
      end
    end
    if (word.len() > 0)
      words.push_back(word);
    return words;
  endfunction

  // Plain decimal number with an optional exponent, nothing else
  function automatic bit is_number(string word);
    int i = 0;
    int digits = 0;
    int exponent_digits = 0;
    if (i < word.len() && (word.getc(i) == "+" || word.getc(i) == "-"))
      i++;
    while (i < word.len() && is_digit(word.getc(i))) begin
      i++;
      digits++;
    end
    if (i < word.len() && word.getc(i) == ".") begin
      i++;
      while (i < word.len() && is_digit(word.getc(i))) begin
        i++;
        digits++;
      end
    end
    if (digits == 0)
      return 0;
    if (i < word.len() && (word.getc(i) == "e" || word.getc(i) == "E")) begin
      i++;
      if (i < word.len() && (word.getc(i) == "+" || word.getc(i) == "-"))
        i++;
      while (i < word.len() && is_digit(word.getc(i))) begin
        i++;
        exponent_digits++;
      end
      if (exponent_digits == 0)
        return 0;
    end
    return i == word.len();
  endfunction

endpackage
